// ------------------------------------------------------------
// rb_row_tb.v: exhaustive test of a three-digit RBA_X1 row
// ------------------------------------------------------------
`timescale 1ns / 1ps

module rb_row_tb;

    // ------------------------------------------------------------
    // Row under test
    // ------------------------------------------------------------
    reg  [5:0] a_digits;                       // AP2 AN2 AP1 AN1 AP0 AN0
    reg  [5:0] b_digits;                       // BP2 BN2 BP1 BN1 BP0 BN0
    wire [2:0] cp, hout, sn;

    RBA_X1 digit0 (
        .AP (a_digits[1]), .AN   (a_digits[0]), .BP (b_digits[1]), .BN (b_digits[0]),
        .HIN (1'b1),
        .CP (cp[0]),       .HOUT (hout[0]),     .SN (sn[0])
    );

    RBA_X1 digit1 (
        .AP (a_digits[3]), .AN   (a_digits[2]), .BP (b_digits[3]), .BN (b_digits[2]),
        .HIN (hout[0]),
        .CP (cp[1]),       .HOUT (hout[1]),     .SN (sn[1])
    );

    RBA_X1 digit2 (
        .AP (a_digits[5]), .AN   (a_digits[4]), .BP (b_digits[5]), .BN (b_digits[4]),
        .HIN (hout[1]),
        .CP (cp[2]),       .HOUT (hout[2]),     .SN (sn[2])
    );

    // Positive bit of each result digit, the CP of the digit below
    wire [2:0] positive = {cp[1:0], 1'b0};

    // ------------------------------------------------------------
    // Digit values
    // ------------------------------------------------------------
    function integer value (input [5:0] digits);
        integer i;
        begin
            value = 0;
            for (i = 0; i < 3; i = i + 1)
                value = value + (digits[2 * i + 1] ? 1 << i : 0)
                              - (digits[2 * i]     ? 1 << i : 0);
        end
    endfunction

    // ------------------------------------------------------------
    // Counts and sums
    // ------------------------------------------------------------
    integer cases      = 0;
    integer mismatches = 0;

    integer a, b, i;
    integer operand_sum;
    integer row_sum;

    initial begin

        // ------------------------------------------------------------
        // Every digit encoding of both operands
        // ------------------------------------------------------------
        for (a = 0; a < 64; a = a + 1)
            for (b = 0; b < 64; b = b + 1) begin
                a_digits = a;
                b_digits = b;
                #1;
                cases = cases + 1;

                operand_sum = value(a_digits) + value(b_digits);

                // Unsigned 32-bit arithmetic wraps, so the integer keeps its sign
                row_sum = (cp[2] + hout[2] - 1) * 8;
                for (i = 0; i < 3; i = i + 1)
                    row_sum = row_sum + (positive[i] - sn[i]) * (1 << i);

                if (^{cp, hout, sn} === 1'bx || row_sum !== operand_sum) begin
                    mismatches = mismatches + 1;
                    $display("rb_row mismatch: a = %b, b = %b, a + b = %0d, row = %0d, CP HOUT SN = %b %b %b",
                             a_digits, b_digits, operand_sum, row_sum, cp, hout, sn);
                end
            end

        // ------------------------------------------------------------
        // Results
        // ------------------------------------------------------------
        $display("rb_row: %0d cases, %0d mismatches", cases, mismatches);

        if (cases != 4096)
            $fatal(1, "rb_row: the case count is not 4^3 * 4^3");
        if (mismatches != 0)
            $fatal(1, "rb_row: %0d mismatches", mismatches);

        $display("rb_row: all sums match");
        $finish(0);
    end

endmodule
