// ------------------------------------------------------------
// RBA_X1.v: redundant-binary adder digit, functional model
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

    wire t;

    assign t    = AP ^ AN ^ BP ^ BN;
    assign HOUT = (AP & ~AN) | (AP & BP) | (~AN & BP);
    assign SN   = ~(t ^ HIN);
    assign CP   = t ? HIN : ~BN;

endmodule
