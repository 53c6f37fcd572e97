`timescale 1ns / 1ps

module zs_lsdfrbp_1 (
    input      CLK,
    input      D,
    input      RESET_B,
    output reg Q,
    output     Q_N,
    inout      VDD,
    inout      VDDH,
    inout      VSS
);
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;

  assign Q_N = ~Q;
endmodule
