`timescale 1ns / 1ps

module zs_hvisolo_1 (
    input  A,
    input  EN,
    output X,
    inout  VDD,
    inout  VDDH,
    inout  VSS
);
  assign X = A & EN;
endmodule
