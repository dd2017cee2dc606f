// ------------------------------------------------------------
// SRBA_X1P.v: written by aplint verilog from arith__tt_025C_1v80.lib
// ------------------------------------------------------------
`timescale 1ns / 1ps

module SRBA_X1P (
    input  A,
    input  B,
    output CP,
    output SN
);

    assign CP = A | B;
    assign SN = A ^ B;

    specify
        (A => CP) = (0.347, 0.359);
        (B => CP) = (0.334, 0.352);
        (A => SN) = (0.363, 0.374);
        (B => SN) = (0.339, 0.367);
    endspecify

endmodule
