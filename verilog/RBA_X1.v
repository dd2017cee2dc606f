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
        (AP => CP) = (0.838, 0.834);
        (AN => CP) = (0.767, 0.762);
        (BP => CP) = (0.902, 0.945);
        (BN => CP) = (0.801, 0.865);
        (HIN => CP) = (0.311, 0.361);
        (AP => HOUT) = (0.453, 0.491);
        (AN => HOUT) = (0.528, 0.599);
        (BP => HOUT) = (0.276, 0.323);
        (AP => SN) = (0.850, 0.848);
        (AN => SN) = (0.779, 0.776);
        (BP => SN) = (0.909, 0.954);
        (BN => SN) = (0.812, 0.874);
        (HIN => SN) = (0.325, 0.370);
    endspecify

endmodule
