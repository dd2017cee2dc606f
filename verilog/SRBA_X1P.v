// ------------------------------------------------------------
// SRBA_X1P.v: simplified redundant-binary digit, functional model
// ------------------------------------------------------------
`timescale 1ns / 1ps

module SRBA_X1P (
    input  A,
    input  B,
    output CP,
    output SN
);

    assign SN = A ^ B;
    assign CP = A | B;

endmodule
