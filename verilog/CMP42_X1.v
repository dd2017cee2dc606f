// ------------------------------------------------------------
// CMP42_X1.v: written by aplint verilog from arith__tt_025C_1v80.lib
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

    assign CARRY = ((X1 ^ X2 ^ X3 ^ X4) & CIN) | (~(X1 ^ X2 ^ X3 ^ X4) & X4);
    assign COUT  = (X1 & X2) | (X1 & X3) | (X2 & X3);
    assign SUM   = X1 ^ X2 ^ X3 ^ X4 ^ CIN;

    specify
        (X1 => CARRY) = (0.791, 0.767);
        (X2 => CARRY) = (0.711, 0.697);
        (X3 => CARRY) = (0.870, 0.916);
        (X4 => CARRY) = (0.744, 0.773);
        (CIN => CARRY) = (0.260, 0.304);
        (X1 => COUT) = (0.455, 0.492);
        (X2 => COUT) = (0.507, 0.555);
        (X3 => COUT) = (0.275, 0.321);
        (X1 => SUM) = (0.829, 0.795);
        (X2 => SUM) = (0.750, 0.724);
        (X3 => SUM) = (0.880, 0.929);
        (X4 => SUM) = (0.866, 0.865);
        (CIN => SUM) = (0.372, 0.392);
    endspecify

endmodule
