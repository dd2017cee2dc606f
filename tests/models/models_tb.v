// ------------------------------------------------------------
// models_tb.v: exhaustive test of the functional models
// ------------------------------------------------------------
`timescale 1ns / 1ps

module models_tb;

    // ------------------------------------------------------------
    // Cells under test
    // ------------------------------------------------------------
    reg  [2:0] fa_in;                          // A B CIN
    wire       fa_sum, fa_cout;

    reg  [4:0] cmp_in;                         // X1 X2 X3 X4 CIN
    wire       cmp_carry, cmp_cout, cmp_sum;

    reg  [1:0] srba_in;                        // A B
    wire       srba_cp, srba_sn;

    reg  [4:0] rba_in;                         // AP AN BP BN HIN
    wire       rba_cp, rba_hout, rba_sn;

    FA_X1 fa (
        .A    (fa_in[2]),  .B    (fa_in[1]),  .CIN  (fa_in[0]),
        .SUM  (fa_sum),    .COUT (fa_cout)
    );

    CMP42_X1 cmp (
        .X1    (cmp_in[4]), .X2   (cmp_in[3]), .X3  (cmp_in[2]), .X4 (cmp_in[1]), .CIN (cmp_in[0]),
        .CARRY (cmp_carry), .COUT (cmp_cout),  .SUM (cmp_sum)
    );

    SRBA_X1P srba (
        .A  (srba_in[1]), .B  (srba_in[0]),
        .CP (srba_cp),    .SN (srba_sn)
    );

    RBA_X1 rba (
        .AP (rba_in[4]), .AN   (rba_in[3]), .BP (rba_in[2]), .BN (rba_in[1]), .HIN (rba_in[0]),
        .CP (rba_cp),    .HOUT (rba_hout),  .SN (rba_sn)
    );

    // ------------------------------------------------------------
    // Counts and expected values
    // ------------------------------------------------------------
    integer fa_vectors      = 0;
    integer fa_mismatches   = 0;
    integer cmp_vectors     = 0;
    integer cmp_mismatches  = 0;
    integer srba_vectors    = 0;
    integer srba_mismatches = 0;
    integer rba_vectors     = 0;
    integer rba_mismatches  = 0;

    integer v;
    integer ones;
    integer input_value, output_value;
    reg     x1, x2, x3, x4, cin, a, b;
    reg     ap, an, bp, bn, hin;
    reg     t, majority;
    reg     cout_seen [0:31];
    reg     hout_seen [0:31];

    initial begin

        // ------------------------------------------------------------
        // FA_X1
        // ------------------------------------------------------------
        for (v = 0; v < 8; v = v + 1) begin
            fa_in = v;
            #1;
            fa_vectors = fa_vectors + 1;

            {a, b, cin} = fa_in;
            ones        = a + b + cin;
            majority    = ones >= 2;

            if (^{fa_sum, fa_cout} === 1'bx
                || ones    !== 2 * fa_cout + fa_sum
                || fa_cout !== majority) begin
                fa_mismatches = fa_mismatches + 1;
                $display("FA_X1 mismatch: A B CIN = %b, SUM COUT = %b %b",
                         fa_in, fa_sum, fa_cout);
            end
        end

        // ------------------------------------------------------------
        // CMP42_X1
        // ------------------------------------------------------------
        for (v = 0; v < 32; v = v + 1) begin
            cmp_in = v;
            #1;
            cmp_vectors  = cmp_vectors + 1;
            cout_seen[v] = cmp_cout;

            {x1, x2, x3, x4, cin} = cmp_in;
            t        = x1 ^ x2 ^ x3 ^ x4;
            majority = (x1 & x2) | (x1 & x3) | (x2 & x3);
            ones     = x1 + x2 + x3 + x4 + cin;

            if (^{cmp_carry, cmp_cout, cmp_sum} === 1'bx
                || cmp_cout  !== majority
                || cmp_sum   !== (t ^ cin)
                || cmp_carry !== (t ? cin : x4)
                || ones      !== cmp_sum + 2 * (cmp_carry + cmp_cout)) begin
                cmp_mismatches = cmp_mismatches + 1;
                $display("CMP42_X1 mismatch: X1 X2 X3 X4 CIN = %b, CARRY COUT SUM = %b %b %b",
                         cmp_in, cmp_carry, cmp_cout, cmp_sum);
            end
        end

        // COUT must not follow CIN, or it would ripple along a row of compressors
        for (v = 0; v < 32; v = v + 2)
            if (cout_seen[v] !== cout_seen[v + 1]) begin
                cmp_mismatches = cmp_mismatches + 1;
                $display("CMP42_X1 mismatch: COUT changes with CIN at X1 X2 X3 X4 = %b",
                         v[4:1]);
            end

        // ------------------------------------------------------------
        // SRBA_X1P
        // ------------------------------------------------------------
        for (v = 0; v < 4; v = v + 1) begin
            srba_in = v;
            #1;
            srba_vectors = srba_vectors + 1;

            {a, b} = srba_in;

            if (^{srba_cp, srba_sn} === 1'bx
                || srba_sn !== (a ^ b)
                || srba_cp !== (a | b)
                || a + b   !== 2 * srba_cp - srba_sn) begin
                srba_mismatches = srba_mismatches + 1;
                $display("SRBA_X1P mismatch: A B = %b, CP SN = %b %b",
                         srba_in, srba_cp, srba_sn);
            end
        end

        // ------------------------------------------------------------
        // RBA_X1
        // ------------------------------------------------------------
        for (v = 0; v < 32; v = v + 1) begin
            rba_in = v;
            #1;
            rba_vectors  = rba_vectors + 1;
            hout_seen[v] = rba_hout;

            {ap, an, bp, bn, hin} = rba_in;
            t        = ap ^ an ^ bp ^ bn;
            majority = (ap & ~an) | (ap & bp) | (~an & bp);

            // The 4:2 compressor sum with AN, BN and SN inverted
            input_value  = ap - an + bp - bn + hin + 1;
            output_value = 2 * (rba_cp + rba_hout) - rba_sn;

            if (^{rba_cp, rba_hout, rba_sn} === 1'bx
                || rba_hout    !== majority
                || rba_sn      !== ~(t ^ hin)
                || rba_cp      !== (t ? hin : ~bn)
                || input_value !== output_value) begin
                rba_mismatches = rba_mismatches + 1;
                $display("RBA_X1 mismatch: AP AN BP BN HIN = %b, CP HOUT SN = %b %b %b",
                         rba_in, rba_cp, rba_hout, rba_sn);
            end
        end

        // HOUT must not follow HIN, or it would ripple along a row of digits
        for (v = 0; v < 32; v = v + 2)
            if (hout_seen[v] !== hout_seen[v + 1]) begin
                rba_mismatches = rba_mismatches + 1;
                $display("RBA_X1 mismatch: HOUT changes with HIN at AP AN BP BN = %b",
                         v[4:1]);
            end

        // ------------------------------------------------------------
        // Results
        // ------------------------------------------------------------
        $display("FA_X1: %0d vectors, %0d mismatches",    fa_vectors,   fa_mismatches);
        $display("CMP42_X1: %0d vectors, %0d mismatches", cmp_vectors,  cmp_mismatches);
        $display("SRBA_X1P: %0d vectors, %0d mismatches", srba_vectors, srba_mismatches);
        $display("RBA_X1: %0d vectors, %0d mismatches",   rba_vectors,  rba_mismatches);

        if (fa_vectors != 8 || cmp_vectors != 32 || srba_vectors != 4 || rba_vectors != 32)
            $fatal(1, "models: a vector count is not 2^inputs");
        if (fa_mismatches + cmp_mismatches + srba_mismatches + rba_mismatches != 0)
            $fatal(1, "models: %0d mismatches",
                   fa_mismatches + cmp_mismatches + srba_mismatches + rba_mismatches);

        $display("models: all vectors match");
        $finish(0);
    end

endmodule
