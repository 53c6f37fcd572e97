`timescale 1ns / 1ps

module zs_isolo_1 (
    input  A,
    input  ISO_N,
    output X,
    inout  VDD,
    inout  VDDH,
    inout  VSS
);
  assign X = A & ISO_N;
endmodule
