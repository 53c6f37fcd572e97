`timescale 1ns / 1ps

module zs_lsup_1 (
    input  A,
    output X,
    inout  VDD,
    inout  VDDH,
    inout  VSS
);
  assign X = A;
endmodule
