// Counter clock gate for the flow: the kit's cells in place of the gate, latch and AND.
module clock_gate (
  input  CLK,
  input  PD,
  input  EN,
  output GCLK
);

  wire clk_pd;

  // PD GATE
  // CLK drives B, a gate in the NAND stack with no inverter of its own, so the clock that runs on
  // in power-down toggles no internal node (CLK on the B_N of a nor2b would cost 0.3 uA at ff, 100 C).
  sky130_fd_sc_hd__and2b_1 pd_gate (.A_N(PD), .B(CLK), .X(clk_pd));

  // CLOCK GATE
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk_pd), .GATE(EN), .GCLK(GCLK));

endmodule
