// Self-test counter: reference cycles over 16 oscillator periods, with a pass window and a timeout.
module selftest (
  input  logic       CLK,     // 16 MHz reference
  input  logic       SLICE,   // oscillator, asynchronous
  input  logic       TE,      // test enable, asynchronous
  input  logic       PD,      // power-down, asynchronous
  input  logic [9:0] WIN_LO,
  input  logic [9:0] WIN_HI,
  output logic [9:0] COUNT,
  output logic       PASS,
  output logic       DONE
);

  localparam int unsigned IGNORE  = 8;     // rising SLICE edges skipped
  localparam int unsigned PERIODS = 16;    // periods counted
  // TE rise to the first timed cycle: one cycle for the clock gate to open, two to release the reset
  localparam int unsigned TIMEOUT = 4096 - 3;

  // clock: PD gate first, then a latch-based clock gate open only with TE high and PD low
  logic run, gclk;
  assign run = TE & ~PD;
  clock_gate u_clock_gate (.CLK(CLK), .PD(PD), .EN(run), .GCLK(gclk));

  // reset: asserted at once while TE is low or PD high, released on gclk; doubles as the TE synchroniser
  logic [1:0] te_s;
  logic       rst_n;
  always_ff @(posedge gclk or negedge run) begin
    if (!run) te_s <= '0;
    else      te_s <= {te_s[0], 1'b1};
  end
  assign rst_n = te_s[1];

  // SLICE synchroniser (two flops) and the rising-edge detector's last value
  logic [2:0] sl;
  logic       rise;
  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) sl <= '0;
    else        sl <= {sl[1:0], SLICE};
  end
  assign rise = sl[1] & ~sl[2];

  // measurement
  logic [4:0]  edges;    // rising edges seen, 0 to 24
  logic [9:0]  cnt;      // reference cycles since the edge after the ignored ones
  logic [11:0] timer;    // reference cycles since release
  logic        done_r, pass_r;
  logic        counting, last, timeout;
  logic [9:0]  cnt_next;

  assign counting = edges > 5'(IGNORE);
  assign last     = rise && edges == 5'(IGNORE + PERIODS);
  assign timeout  = timer == 12'(TIMEOUT);
  assign cnt_next = (cnt == 10'd1023) ? cnt : cnt + 10'd1;

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      edges  <= '0;
      cnt    <= '0;
      timer  <= '0;
      done_r <= 1'b0;
      pass_r <= 1'b0;
    end else if (!done_r) begin
      timer <= timer + 12'd1;
      if (rise)     edges <= edges + 5'd1;
      if (counting) cnt   <= cnt_next;
      if (last) begin
        done_r <= 1'b1;
        pass_r <= cnt_next >= WIN_LO && cnt_next <= WIN_HI;
      end else if (timeout) begin
        done_r <= 1'b1;
        pass_r <= 1'b0;
        cnt    <= 10'd1023;
      end
    end
  end

  assign COUNT = cnt;
  assign PASS  = pass_r;
  assign DONE  = done_r;

endmodule
