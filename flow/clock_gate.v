// Clock gate for the flow: the kit's integrated clock-gating cell in place of the latch and AND.
module clock_gate (
  input  CLK,
  input  EN,
  output GCLK
);

  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(CLK), .GATE(EN), .GCLK(GCLK));

endmodule
