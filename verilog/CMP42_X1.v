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
        (X1 => CARRY) = (0.923, 0.888);
        (X2 => CARRY) = (0.931, 0.900);
        (X3 => CARRY) = (0.910, 0.885);
        (X4 => CARRY) = (0.364, 0.377);
        (CIN => CARRY) = (0.364, 0.374);
        (X1 => COUT) = (0.359, 0.375);
        (X2 => COUT) = (0.365, 0.374);
        (X3 => COUT) = (0.344, 0.345);
        (X1 => SUM) = (1.105, 1.126);
        (X2 => SUM) = (1.117, 1.133);
        (X3 => SUM) = (1.102, 1.112);
        (X4 => SUM) = (0.580, 0.554);
        (CIN => SUM) = (0.584, 0.563);
    endspecify

endmodule
