// ------------------------------------------------------------
// FA_X1.v: full adder, functional model
// ------------------------------------------------------------
`timescale 1ns / 1ps

module FA_X1 (
    input  A,
    input  B,
    input  CIN,
    output SUM,
    output COUT
);

    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);

endmodule
