// ------------------------------------------------------------
// CMP42_X1.v: 4:2 compressor, functional model
// ------------------------------------------------------------
`timescale 1ns / 1ps

module CMP42_X1 (
    input  X1,
    input  X2,
    input  X3,
    input  X4,
    input  CIN,
    output CARRY,
    output COUT,
    output SUM
);

    wire t;

    assign t     = X1 ^ X2 ^ X3 ^ X4;
    assign COUT  = (X1 & X2) | (X1 & X3) | (X2 & X3);
    assign SUM   = t ^ CIN;
    assign CARRY = t ? CIN : X4;

endmodule
