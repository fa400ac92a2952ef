// Latch-based clock gate: GCLK follows CLK while EN, latched with CLK low, is high.
module clock_gate (
  input  logic CLK,
  input  logic EN,
  output logic GCLK
);

  logic enable_l;

  always_latch begin
    if (!CLK) enable_l = EN;
  end

  assign GCLK = CLK & enable_l;

endmodule
