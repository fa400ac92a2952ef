`timescale 1ns / 1ps
// Self-checking test of selftest: two frequencies, a PD pulse, a timeout, saturation, a quiet clock.
module tb_selftest;

  localparam real CLK_NS = 62.5;   // 16 MHz

  logic       CLK = 1'b0, SLICE = 1'b0, PD = 1'b0;
  logic       TE;                  // unknown at power-up, then low: the clear is applied by TE
  logic [9:0] WIN_LO = 10'd122, WIN_HI = 10'd135;
  logic [9:0] COUNT;
  logic       PASS, DONE;

  selftest dut (.*);

  int failures = 0;

  // reference clock
  always #(CLK_NS / 2) CLK = ~CLK;

  // oscillator stand-in: period in ns, 0 for none; an odd phase keeps it asynchronous to CLK
  real slice_ns = 0.0;
  initial begin
    #13.7;
    forever begin
      if (slice_ns > 0.0) begin
        SLICE = 1'b1;
        #(slice_ns / 2);
        SLICE = 1'b0;
        #(slice_ns / 2);
      end else begin
        SLICE = 1'b0;
        #10;
      end
    end
  end

  // DR-6: no register clocked or changed while PD is high or TE low (after the asynchronous clear)
  logic quiet;
  logic [33:0] state;
  int gclk_edges_off = 0, state_changes_off = 0;
  assign state = {dut.te_s, dut.sl, dut.edges, dut.cnt, dut.timer, dut.done_r, dut.pass_r};
  assign #5 quiet = PD | ~TE;   // 5 ns after the clear is asserted
  always @(posedge dut.gclk) if (PD || !TE) gclk_edges_off++;
  always @(state) if (quiet && (PD || !TE)) state_changes_off++;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s (COUNT = %0d, PASS = %0d, DONE = %0d)", $time, what, COUNT, PASS, DONE);
    end
  endtask

  // cleared outputs: what a fresh measurement must show until it ends
  task automatic check_clear(input string what);
    check(COUNT == 10'd0 && PASS == 1'b0 && DONE == 1'b0, {what, ": outputs not cleared"});
  endtask

  // wait for DONE with a limit in CLK periods; returns the CLK periods waited
  task automatic wait_done(input int limit, output int waited);
    waited = 0;
    while (!DONE && waited < limit) begin
      @(posedge CLK);
      waited++;
      if (!DONE) check(PASS == 1'b0, "PASS before DONE");
    end
    #1;
  endtask

  // one measurement from a TE rise; expected COUNT within +-1, and PASS
  task automatic measure(input real f_mhz, input bit pass_exp, input string what);
    int waited, expect_cnt;
    slice_ns   = 1000.0 / f_mhz;
    expect_cnt = int'(256.0 / f_mhz);
    if (expect_cnt > 1023) expect_cnt = 1023;
    #(3.1 * CLK_NS);
    TE = 1'b1;
    #1 check_clear({what, ": right after TE rises"});
    wait_done(4200, waited);
    check(DONE == 1'b1, {what, ": no DONE"});
    check(COUNT >= expect_cnt - 1 && COUNT <= expect_cnt + 1, $sformatf("%s: COUNT %0d, expected %0d +-1", what, COUNT, expect_cnt));
    check(PASS == pass_exp, {what, ": PASS"});
    // 8 ignored and 16 timed periods: DONE no earlier than 24 periods after TE
    check(waited >= int'(24.0 * slice_ns / CLK_NS) - 2, $sformatf("%s: DONE after only %0d CLK", what, waited));
    check((^{COUNT, PASS, DONE}) !== 1'bx, {what, ": unknown outputs"});
    $display("%s: COUNT = %0d (expected %0d), PASS = %0d, DONE after %0d CLK", what, COUNT, expect_cnt, PASS, waited);
  endtask

  initial begin
    int waited;

    #1 TE = 1'b0;
    // 1. two measurements at different frequencies, TE low between them
    #200;
    check_clear("at start with TE low");
    measure(2.0, 1'b1, "2.0 MHz");
    TE = 1'b0;
    #1 check_clear("TE low after a pass");
    #1000;
    measure(1.6, 1'b0, "1.6 MHz after TE low");
    TE = 1'b0;
    #1000;

    // 2. a PD pulse with TE held high: after a finished measurement, then in the middle of one
    measure(2.0, 1'b1, "2.0 MHz before PD");
    slice_ns = 1000.0 / 2.2;
    PD = 1'b1;
    #1 check_clear("PD high after a pass");
    #2000;
    check_clear("PD held high");
    PD = 1'b0;
    #1 check_clear("PD released, TE high");
    wait_done(4200, waited);
    check(COUNT >= 115 && COUNT <= 117, $sformatf("2.2 MHz after PD: COUNT %0d, expected 116 +-1", COUNT));
    check(PASS == 1'b0, "2.2 MHz after PD: PASS");
    $display("2.2 MHz after a PD pulse: COUNT = %0d, PASS = %0d, DONE after %0d CLK", COUNT, PASS, waited);
    slice_ns = 1000.0 / 1.9;
    repeat (100) @(posedge CLK);
    check(DONE == 1'b1 && COUNT >= 115 && COUNT <= 117, "finished result held");
    // PD in the middle of a measurement: the next one starts afresh (PD moves 3 ns after CLK rises)
    #3 PD = 1'b1;
    #500 PD = 1'b0;
    repeat (150) @(posedge CLK);
    #3 PD = 1'b1;
    #1 check_clear("PD mid-measurement");
    #700 PD = 1'b0;
    wait_done(4200, waited);
    check(COUNT >= 133 && COUNT <= 135, $sformatf("1.9 MHz after a mid-measurement PD: COUNT %0d", COUNT));
    check(PASS == 1'b1, "1.9 MHz after a mid-measurement PD: PASS");
    check(waited >= int'(24.0 * 1000.0 / 1.9 / CLK_NS) - 2, "mid-measurement PD: DONE too early");
    $display("1.9 MHz after a mid-measurement PD: COUNT = %0d, PASS = %0d, DONE after %0d CLK", COUNT, PASS, waited);
    TE = 1'b0;
    #1000;

    // 3. timeout: no SLICE edges; DONE at the 4096th CLK rise after TE rises
    slice_ns = 0.0;
    @(negedge CLK);
    #5 TE = 1'b1;
    waited = 0;
    while (!DONE && waited < 5000) begin
      @(posedge CLK);
      waited++;
      #1;
    end
    check(waited == 4096, $sformatf("timeout after %0d CLK, expected 4096", waited));
    check(DONE == 1'b1 && PASS == 1'b0 && COUNT == 10'd1023, "timeout outputs");
    $display("timeout: COUNT = %0d, PASS = %0d, DONE after %0d CLK", COUNT, PASS, waited);
    TE = 1'b0;
    #1000;

    // 4. a slow oscillator: COUNT saturates at 1023, PASS = 0, ended by the last edge before the timeout
    measure(0.2, 1'b0, "0.2 MHz, saturated");
    check(COUNT == 10'd1023, "0.2 MHz: COUNT not saturated");
    TE = 1'b0;

    // 5. PD high with TE high and TE low, SLICE and CLK running: nothing may toggle
    slice_ns = 500.0;
    PD = 1'b1;
    #3000 TE = 1'b1;
    #3000 TE = 1'b0;
    #3000 PD = 1'b0;
    #3000;
    check(gclk_edges_off == 0, $sformatf("%0d gated-clock edges while PD high or TE low", gclk_edges_off));
    check(state_changes_off == 0, $sformatf("%0d register changes while PD high or TE low", state_changes_off));
    $display("while PD high or TE low: %0d gated-clock edges, %0d register changes", gclk_edges_off, state_changes_off);

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "selftest failed");
    $finish;
  end

endmodule
