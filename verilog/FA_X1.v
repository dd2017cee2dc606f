// ------------------------------------------------------------
// FA_X1.v: written by aplint verilog from arith__tt_025C_1v80.lib
// ------------------------------------------------------------
`timescale 1ns / 1ps

module FA_X1 (
    input  A,
    input  B,
    input  CIN,
    output COUT,
    output SUM
);

    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    assign SUM  = A ^ B ^ CIN;

    specify
        (A => COUT) = (0.359, 0.375);
        (B => COUT) = (0.365, 0.374);
        (CIN => COUT) = (0.344, 0.345);
        (A => SUM) = (0.575, 0.550);
        (B => SUM) = (0.582, 0.562);
        (CIN => SUM) = (0.561, 0.547);
    endspecify

endmodule
