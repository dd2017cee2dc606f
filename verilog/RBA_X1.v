// ------------------------------------------------------------
// RBA_X1.v: written by aplint verilog from arith__tt_025C_1v80.lib
// ------------------------------------------------------------
`timescale 1ns / 1ps

module RBA_X1 (
    input  AP,
    input  AN,
    input  BP,
    input  BN,
    input  HIN,
    output CP,
    output HOUT,
    output SN
);

    assign CP   = ((AP ^ AN ^ BP ^ BN) & HIN) | (~(AP ^ AN ^ BP ^ BN) & ~BN);
    assign HOUT = (AP & ~AN) | (AP & BP) | (~AN & BP);
    assign SN   = ~(AP ^ AN ^ BP ^ BN ^ HIN);

    specify
        (AP => CP) = (1.083, 1.034);
        (AN => CP) = (1.160, 1.176);
        (BP => CP) = (1.087, 1.043);
        (BN => CP) = (0.686, 0.624);
        (HIN => CP) = (0.517, 0.513);
        (AP => HOUT) = (0.365, 0.376);
        (AN => HOUT) = (0.495, 0.439);
        (BP => HOUT) = (0.364, 0.374);
        (AP => SN) = (1.113, 1.065);
        (AN => SN) = (1.190, 1.207);
        (BP => SN) = (1.118, 1.074);
        (BN => SN) = (0.707, 0.648);
        (HIN => SN) = (0.546, 0.538);
    endspecify

endmodule
