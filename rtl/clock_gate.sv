// Counter clock gate: PD stops the clock at once, EN through a latch that is open while the clock is low.
module clock_gate (
  input  logic CLK,
  input  logic PD,
  input  logic EN,
  output logic GCLK
);

  logic clk_pd, enable_l;

  assign clk_pd = CLK & ~PD;

  always_latch begin
    if (!clk_pd) enable_l = EN;
  end

  assign GCLK = clk_pd & enable_l;

endmodule
