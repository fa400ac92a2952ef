`timescale 1ns / 1ps
// Reset test of selftest: from unknown registers and inputs through the clear and the first measurement.
module tb_selftest_reset;

  // SETTINGS
  localparam int  SCENARIOS = 8;
  localparam int  COUNTED   = 7;      // the last scenario applies no clear and is printed, not counted
  localparam real CLK_NS    = 62.5;
  localparam real SLICE_NS  = 500.0;  // 2.0 MHz
  localparam real SAMPLE_NS = 5.0;

  // Icarus takes a change from X to 0 as a negative edge, so the asynchronous clears act when TE or PD becomes
  // known, as a reset pin does in silicon. A level held from time 0 is no edge in simulation, so every input
  // starts unknown. An unknown CLK leaves the clock gate's latch unknown, which silicon never is; the clears do
  // not depend on it. An if on an unknown condition takes its else branch, which could hide an unknown in a
  // register that the clear missed; the outputs are compared with ===, so no unknown passes as a 0 or a 1.

  logic [SCENARIOS-1:0] clk, slice, te, pd, done, pass;
  logic [9:0]           win_lo[SCENARIOS], win_hi[SCENARIOS], count[SCENARIOS];

  // SCENARIOS
  function automatic string scenario_name(input int s);
    case (s)
      0: return "TE low first, clock running";
      1: return "PD high first, TE unknown until it rises under PD";
      2: return "clear applied before the clock starts";
      3: return "clock unknown through the whole clear";
      4: return "SLICE toggling and the window unknown through the clear";
      5: return "clear with CLK held high";
      6: return "TE low and PD high at the same instant";
      default: return "TE high and PD low from power-up, no clear";
    endcase
  endfunction

  // RESULTS
  int  x_clear[SCENARIOS], x_measure[SCENARIOS], final_count[SCENARIOS], finished[SCENARIOS];
  bit  final_pass[SCENARIOS];
  int  phase[SCENARIOS];               // 0 before the clear, 1 clear, 2 first measurement, 3 finished

  for (genvar g = 0; g < SCENARIOS; g++) begin : scenario
    selftest dut (
      .CLK(clk[g]), .SLICE(slice[g]), .TE(te[g]), .PD(pd[g]), .WIN_LO(win_lo[g]), .WIN_HI(win_hi[g]),
      .COUNT(count[g]), .PASS(pass[g]), .DONE(done[g])
    );

    // STIMULUS
    bit  clk_run = 1'b0, slice_run = 1'b0;
    real clear_t, release_t;

    always begin
      wait (clk_run);
      #(CLK_NS / 2) clk[g] = 1'b1;
      #(CLK_NS / 2) clk[g] = 1'b0;
    end

    always begin
      wait (slice_run);
      #(SLICE_NS / 2) slice[g] = 1'b1;
      #(SLICE_NS / 2) slice[g] = 1'b0;
    end

    initial begin
      case (g)
        0: begin
          #3  clk[g] = 1'b0; clk_run = 1'b1;
          #2  win_lo[g] = 10'd122; win_hi[g] = 10'd135;
          #5  te[g] = 1'b0; clear_t = $realtime;
          #5  slice[g] = 1'b0;
          #5  pd[g] = 1'b0;
        end
        1: begin
          #3  clk[g] = 1'b0; clk_run = 1'b1;
          #7  pd[g] = 1'b1; clear_t = $realtime;
          #10 slice[g] = 1'b0; win_lo[g] = 10'd122; win_hi[g] = 10'd135;
          #680 te[g] = 1'b1;
        end
        2: begin
          #5  te[g] = 1'b0; pd[g] = 1'b0; clear_t = $realtime;
          #10 slice[g] = 1'b0; win_lo[g] = 10'd122; win_hi[g] = 10'd135;
          #585 clk[g] = 1'b0; clk_run = 1'b1;
        end
        3: begin
          #10 pd[g] = 1'b1; te[g] = 1'b0; clear_t = $realtime;
          #10 slice[g] = 1'b0; win_lo[g] = 10'd122; win_hi[g] = 10'd135;
          #880 clk[g] = 1'b0; clk_run = 1'b1;
        end
        4: begin
          #3  clk[g] = 1'b0; clk_run = 1'b1;
          #27 te[g] = 1'b0; pd[g] = 1'b0; clear_t = $realtime;
          #20 slice[g] = 1'b0; slice_run = 1'b1;
        end
        5: begin
          #5  clk[g] = 1'b1;
          #15 te[g] = 1'b0; pd[g] = 1'b1; clear_t = $realtime;
          #10 slice[g] = 1'b0; win_lo[g] = 10'd122; win_hi[g] = 10'd135;
          #770 clk_run = 1'b1;
        end
        6: begin
          #3  clk[g] = 1'b0; clk_run = 1'b1;
          #7  te[g] = 1'b0; pd[g] = 1'b1; clear_t = $realtime;
          #10 slice[g] = 1'b0; win_lo[g] = 10'd122; win_hi[g] = 10'd135;
        end
        default: begin
          #3  clk[g] = 1'b0; clk_run = 1'b1;
          #7  te[g] = 1'b1; pd[g] = 1'b0; clear_t = $realtime;
          #10 slice[g] = 1'b0; win_lo[g] = 10'd122; win_hi[g] = 10'd135;
        end
      endcase
      phase[g] = 1;

      // RELEASE AT 1 US
      #(1000.0 - $realtime);
      release_t = $realtime;
      phase[g] = 2;
      case (g)
        1, 3, 6: begin
          pd[g] = 1'b0;
          if (g != 1) #50 te[g] = 1'b1;
        end
        default: begin
          te[g] = 1'b1;
          pd[g] = 1'b0;
        end
      endcase
      if (g == 4) begin
        #200;
        win_lo[g] = 10'd122;
        win_hi[g] = 10'd135;
      end
      if (g != 4) begin
        #(300.0 + 37.0 * g);
        slice_run = 1'b1;
      end

      // FIRST MEASUREMENT, then ten CLK periods more
      while (done[g] !== 1'b1 && $realtime < release_t + 4200 * CLK_NS) #(CLK_NS);
      finished[g]    = done[g] === 1'b1;
      #(10 * CLK_NS);
      final_count[g] = count[g];
      final_pass[g]  = pass[g];
      phase[g] = 3;
    end

    // UNKNOWN OUTPUTS: each bit counted once per phase, from 5 ns after the clear is applied
    logic [11:0] outputs, seen_clear = '0, seen_measure = '0;
    assign outputs = {count[g], pass[g], done[g]};
    always #(SAMPLE_NS) begin
      for (int i = 0; i < 12; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
          if (phase[g] == 1 && $realtime > clear_t + 5.0) seen_clear[i] = 1'b1;
          if (phase[g] == 2) seen_measure[i] = 1'b1;
        end
      x_clear[g]   = $countones(seen_clear);
      x_measure[g] = $countones(seen_measure);
    end
  end

  initial begin
    int    x_outputs, open;
    string result;
    for (int s = 0; s < SCENARIOS; s++) begin
      finished[s] = 0;
      phase[s]    = 0;
    end

    // until every counted scenario has finished, or long past the timeout
    #1000;
    open = COUNTED;
    while (open > 0 && $realtime < 1000.0 + 4300 * CLK_NS) begin
      #1000;
      open = 0;
      for (int s = 0; s < COUNTED; s++) if (phase[s] != 3) open++;
    end

    x_outputs = 0;
    for (int s = 0; s < SCENARIOS; s++) begin
      if (finished[s]) result = $sformatf("DONE with COUNT = %0d, PASS = %0d", final_count[s], final_pass[s]);
      else             result = "no DONE";
      if (s < COUNTED) begin
        $display("scenario %0d, %s: %0d unknown outputs during the clear, %0d in the first measurement; %s",
                 s, scenario_name(s), x_clear[s], x_measure[s], result);
        x_outputs += x_clear[s] + x_measure[s];
      end else begin
        $display("scenario %0d, %s (not counted): %0d unknown outputs in the first microsecond, %0d after it; %s",
                 s, scenario_name(s), x_clear[s], x_measure[s], result);
      end
    end

    // A first measurement that never ends with known outputs leaves the test unfinished, so it prints no figure.
    for (int s = 0; s < COUNTED; s++)
      if (!finished[s] && x_measure[s] == 0) $fatal(1, "scenario %0d never finished its first measurement", s);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
