`timescale 1ns / 1ps
// Randomised test of selftest against a reference model that works from the recorded CLK and SLICE edges.
module tb_selftest_random;

  // SETTINGS
  localparam int  MEASUREMENTS  = 300;
  localparam real CLK_NS        = 62.5;      // 16 MHz
  localparam real CLK_JITTER_NS = 0.3;       // each half period, uniform
  localparam real MIN_HALF_NS   = 70.0;      // SLICE high and low times, but for the narrow-pulse cases
  localparam int  MAX_RECORDS   = 1 << 20;
  localparam int  MAX_REPORTS   = 30;

  // REFERENCE MODEL CONSTANTS
  localparam int  IGNORE        = 8;         // rising SLICE edges skipped
  localparam int  PERIODS       = 16;        // periods counted
  localparam int  COUNT_MAX     = 1023;
  localparam int  TIMEOUT_EDGE  = 4096;      // gated CLK rise of the timeout; the first after TE rises is 1
  localparam int  FIRST_SAMPLE  = 3;         // gated CLK rise that first samples SLICE, after the TE synchroniser
  localparam int  RISE_LATENCY  = 2;         // gated CLK rises from a SLICE rise's first sample to its effect
  // An asynchronous edge this close to a CLK rise may be taken at that rise or at the next one (setup, hold
  // and metastability of the first flop); the model then keeps both, so a count may come out one higher or lower.
  localparam real WINDOW_NS     = 0.25;

  // SLICE MODES
  localparam int  SLICE_LOW = 0, SLICE_HIGH = 1, SLICE_RUNNING = 2;

  logic       CLK = 1'b0, SLICE = 1'b0;
  logic       TE, PD;                  // unknown until 1 ns, then the clear: a level held from time 0 is no edge
  logic [9:0] WIN_LO = '0, WIN_HI = '0;
  logic [9:0] COUNT;
  logic       PASS, DONE;

  selftest dut (.*);

  // RANDOM NUMBERS
  // xorshift32, so that a seed gives the same run on any simulator
  int unsigned seed = 32'd1729;
  int unsigned rng, clk_rng;

  function automatic int unsigned xorshift(input int unsigned x);
    x = x ^ (x << 13);
    x = x ^ (x >> 17);
    return x ^ (x << 5);
  endfunction

  function real uniform(input real lo, input real hi);
    rng = xorshift(rng);
    return lo + (hi - lo) * ($itor(rng >> 1) / 2147483648.0);
  endfunction

  function int pick(input int lo, input int hi);
    int value;
    value = lo + $rtoi(uniform(0.0, 1.0) * (hi - lo + 1));
    return value > hi ? hi : value;
  endfunction

  function real log_uniform(input real lo, input real hi);
    return $exp(uniform($ln(lo), $ln(hi)));
  endfunction

  // REFERENCE CLOCK
  // Half periods cycle through a table of jittered values drawn from the seed: a draw per edge doubles the run time.
  localparam int JITTER_TABLE = 1024;
  real half_ns[JITTER_TABLE];
  int  half_index = 0;

  initial begin
    if ($value$plusargs("seed=%d", seed)) ;
    rng     = seed == 0 ? 32'd1 : seed;
    clk_rng = rng ^ 32'h5a5a_5a5a;
    for (int i = 0; i < JITTER_TABLE; i++) begin
      clk_rng    = xorshift(clk_rng);
      half_ns[i] = CLK_NS / 2 + CLK_JITTER_NS * (2.0 * $itor(clk_rng >> 1) / 2147483648.0 - 1.0);
    end
    forever begin
      #(half_ns[half_index]) CLK = 1'b1;
      #(half_ns[half_index + 1]) CLK = 1'b0;
      half_index = (half_index + 2) % JITTER_TABLE;
    end
  end

  // EDGE RECORDS
  real rise_t [MAX_RECORDS];
  real fall_t [MAX_RECORDS];
  real slice_t[MAX_RECORDS];
  bit  slice_v[MAX_RECORDS];
  int  n_rise = 0, n_fall = 0, n_slice = 1;

  initial begin
    slice_t[0] = 0.0;
    slice_v[0] = 1'b0;
  end

  always @(posedge CLK) begin
    if (n_rise == MAX_RECORDS) $fatal(1, "CLK record full");
    rise_t[n_rise] = $realtime;
    n_rise++;
  end

  always @(negedge CLK) begin
    if (n_fall == MAX_RECORDS) $fatal(1, "CLK record full");
    fall_t[n_fall] = $realtime;
    n_fall++;
  end

  always @(SLICE) begin
    if (n_slice == MAX_RECORDS) $fatal(1, "SLICE record full");
    slice_t[n_slice] = $realtime;
    slice_v[n_slice] = SLICE;
    n_slice++;
  end

  // OSCILLATOR STAND-IN
  // A new setting waits for the running half period to end; the sequence waits for slice_ack.
  int  slice_mode = SLICE_LOW, slice_gen = 0, slice_ack = 0;
  real slice_period_ns = 500.0, slice_duty = 0.5, slice_jitter = 0.0, slice_min_ns = MIN_HALF_NS;

  function real slice_half(input real fraction);
    real length_ns;
    length_ns = slice_period_ns * fraction * (1.0 + uniform(-slice_jitter, slice_jitter));
    return length_ns < slice_min_ns ? slice_min_ns : length_ns;
  endfunction

  initial forever begin
    slice_ack = slice_gen;
    if (slice_mode == SLICE_RUNNING) begin
      SLICE = 1'b1;
      #(slice_half(slice_duty));
      SLICE = 1'b0;
      #(slice_half(1.0 - slice_duty));
    end else begin
      SLICE = slice_mode == SLICE_HIGH;
      @(slice_gen);
    end
  end

  task automatic set_slice(input int mode);
    slice_mode = mode;
    slice_gen++;
    wait (slice_ack == slice_gen);
  endtask

  // RESULTS
  int failures = 0, checks = 0, clear_checks = 0, reports = 0;

  task automatic report_failure(input string what);
    failures++;
    if (reports < MAX_REPORTS) $display("FAIL at %0.3f ns: %s", $realtime, what);
    reports++;
  endtask

  // COVERAGE BINS
  localparam int BINS = 18;
  int    covered[BINS];
  string bin_name[BINS];
  localparam int BIN_FAST = 0, BIN_NEAR_2MHZ = 1, BIN_SATURATED = 2, BIN_SATURATED_PASS = 3,
                 BIN_TIMEOUT = 4, BIN_TIMEOUT_NO_EDGES = 5, BIN_LO_IN = 6, BIN_LO_OUT = 7, BIN_HI_IN = 8,
                 BIN_HI_OUT = 9, BIN_EMPTY_WINDOW = 10, BIN_CUT_BY_TE = 11, BIN_CUT_BY_PD = 12,
                 BIN_CLEARED_AFTER_DONE = 13, BIN_START_BY_PD = 14, BIN_START_AT_CLK = 15, BIN_TWO_COUNTS = 16,
                 BIN_NARROW = 17;

  initial begin
    bin_name[BIN_FAST]               = "count under 64 (over 4 MHz)";
    bin_name[BIN_NEAR_2MHZ]          = "count 120 to 136";
    bin_name[BIN_SATURATED]          = "count saturated at 1023 before the timeout";
    bin_name[BIN_SATURATED_PASS]     = "saturated count inside a window ending at 1023";
    bin_name[BIN_TIMEOUT]            = "timeout with SLICE running";
    bin_name[BIN_TIMEOUT_NO_EDGES]   = "timeout with SLICE stuck";
    bin_name[BIN_LO_IN]              = "COUNT = WIN_LO, passed";
    bin_name[BIN_LO_OUT]             = "COUNT = WIN_LO - 1, failed";
    bin_name[BIN_HI_IN]              = "COUNT = WIN_HI, passed";
    bin_name[BIN_HI_OUT]             = "COUNT = WIN_HI + 1, failed";
    bin_name[BIN_EMPTY_WINDOW]       = "WIN_LO over WIN_HI";
    bin_name[BIN_CUT_BY_TE]          = "count cut short by TE low";
    bin_name[BIN_CUT_BY_PD]          = "count cut short by PD high";
    bin_name[BIN_CLEARED_AFTER_DONE] = "result cleared after DONE";
    bin_name[BIN_START_BY_PD]        = "count started by PD low with TE high";
    bin_name[BIN_START_AT_CLK]       = "TE or PD edge within the window of a CLK rise";
    bin_name[BIN_TWO_COUNTS]         = "model leaves two or more results open";
    bin_name[BIN_NARROW]             = "SLICE high for under one CLK period";
  end

  // SEGMENT STATE
  // A segment is one stretch of TE high with PD low; each is checked against the model when it ends.
  bit   seg_active = 1'b0, seg_via_pd, seg_bad;
  real  seg_start, seg_end, run_fall_t = 0.0;
  int   seg_lo, seg_hi;
  string seg_why;
  bit   obs_done;
  real  obs_t;
  int   obs_count;
  bit   obs_pass;
  bit   idle_bad = 1'b0;

  task automatic flag(input string why);
    if (!seg_bad) seg_why = why;
    seg_bad = 1'b1;
  endtask

  // OUTPUT MONITOR
  always @(posedge DONE) if (seg_active) begin
    if (obs_done) flag("DONE rose twice");
    obs_done = 1'b1;
    obs_t    = $realtime;
    #0.001;
    obs_count = COUNT;
    obs_pass  = PASS;
  end

  always @(negedge DONE) if (seg_active) flag("DONE fell with TE high and PD low");

  // Outputs move only at a gated CLK rise or a clear, so they are checked as they change, once settled.
  always @(COUNT or PASS or DONE) begin
    #0.002;
    if (seg_active) begin
      if ((^{COUNT, PASS, DONE}) === 1'bx) flag("unknown output");
      if (PASS === 1'b1 && DONE !== 1'b1) flag("PASS high before DONE");
      if (obs_done && ({COUNT, PASS, DONE} !== {obs_count[9:0], obs_pass, 1'b1})) flag("output changed after DONE");
    end else if ($realtime - run_fall_t > 1.0 && {COUNT, PASS, DONE} !== 12'd0) begin
      idle_bad = 1'b1;
    end
  end

  // REFERENCE MODEL
  // Outcomes still possible for a segment: done at a time with a count and a pass bit, or not done by its end.
  localparam int MAX_OUTCOMES = 64, MAX_STATES = 32;
  int  n_out;
  bit  out_done[MAX_OUTCOMES], out_timeout[MAX_OUTCOMES];
  int  out_count[MAX_OUTCOMES];
  bit  out_pass[MAX_OUTCOMES];
  real out_t[MAX_OUTCOMES];

  task automatic add_outcome(input bit done, input bit timeout, input int count, input bit pass, input real t);
    for (int i = 0; i < n_out; i++)
      if (out_done[i] == done && (!done || (out_timeout[i] == timeout && out_count[i] == count &&
          out_pass[i] == pass && out_t[i] == t))) return;
    if (n_out == MAX_OUTCOMES) $fatal(1, "model: too many outcomes");
    out_done[n_out]    = done;
    out_timeout[n_out] = timeout;
    out_count[n_out]   = count;
    out_pass[n_out]    = pass;
    out_t[n_out]       = t;
    n_out++;
  endtask

  // a result at time t, or none if t comes after the segment's end; a reset close after t may beat it
  task automatic add_result(input bit timeout, input int count, input real t);
    bit pass;
    if (t > seg_end) begin
      add_outcome(1'b0, 1'b0, 0, 1'b0, 0.0);
      return;
    end
    pass = !timeout && seg_lo <= count && count <= seg_hi;
    add_outcome(1'b1, timeout, timeout ? COUNT_MAX : count, pass, t);
    if (seg_end - t < WINDOW_NS) add_outcome(1'b0, 1'b0, 0, 1'b0, 0.0);
  endtask

  // first index of a sorted record later than t
  function automatic int first_after(input real t, input int which);
    int lo, hi, mid;
    real value;
    lo = 0;
    hi = which == 0 ? n_rise : which == 1 ? n_fall : n_slice;
    while (lo < hi) begin
      mid   = (lo + hi) / 2;
      value = which == 0 ? rise_t[mid] : which == 1 ? fall_t[mid] : slice_t[mid];
      if (value > t) hi = mid;
      else           lo = mid + 1;
    end
    return lo;
  endfunction

  // gated CLK rise k (k = 1 is e1; later ones are recorded CLK rises from index next_rise on)
  real e1_t;
  int  next_rise;
  function automatic real gated_edge(input int k);
    int index;
    if (k == 1) return e1_t;
    index = next_rise + k - 2;
    return index < n_rise ? rise_t[index] : 1.0e30;
  endfunction

  // SLICE as the counter sees it: the sampled level, rising edges from a low start, and the 9th and 25th
  // rises; every sample near a SLICE edge branches into both levels.
  int st_prev[MAX_STATES], st_rises[MAX_STATES], st_n9[MAX_STATES];
  int nx_prev[MAX_STATES], nx_rises[MAX_STATES], nx_n9[MAX_STATES];

  task automatic model_from(input real first_edge_t, input int rise_index);
    int  n, n_st, n_nx, slice_index, after_index, level_before, value, rises, n9, skip_to, index;
    bit  known;
    real t;

    e1_t      = first_edge_t;
    next_rise = rise_index;
    n_st = 1;
    st_prev[0] = 0;
    st_rises[0] = 0;
    st_n9[0] = -1;
    slice_index = first_after(gated_edge(FIRST_SAMPLE) - WINDOW_NS, 2) - 1;

    n = FIRST_SAMPLE;
    while (n_st > 0 && n + RISE_LATENCY <= TIMEOUT_EDGE) begin
      t = gated_edge(n);
      if (t > seg_end) begin
        add_outcome(1'b0, 1'b0, 0, 1'b0, 0.0);
        n_st = 0;
        break;
      end
      while (slice_index + 1 < n_slice && slice_t[slice_index + 1] <= t - WINDOW_NS) slice_index++;
      after_index = slice_index;
      while (after_index + 1 < n_slice && slice_t[after_index + 1] <= t + WINDOW_NS) after_index++;
      level_before = slice_v[slice_index];
      known        = after_index == slice_index;

      n_nx = 0;
      for (int s = 0; s < n_st; s++) begin
        for (int v = 0; v < 2; v++) begin
          if (known && v != level_before) continue;
          value = v;
          rises = st_rises[s] + (st_prev[s] == 0 && value == 1);
          n9    = st_n9[s];
          if (rises != st_rises[s] && rises == IGNORE + 1) n9 = n;
          if (rises == IGNORE + PERIODS + 1) begin
            add_result(1'b0, (n - n9) > COUNT_MAX ? COUNT_MAX : n - n9, gated_edge(n + RISE_LATENCY));
            // the measurement and the timeout have no order given when both fall on the same CLK rise
            if (n + RISE_LATENCY == TIMEOUT_EDGE) add_result(1'b1, COUNT_MAX, gated_edge(TIMEOUT_EDGE));
            continue;
          end
          begin : merge
            for (int i = 0; i < n_nx; i++)
              if (nx_prev[i] == value && nx_rises[i] == rises && nx_n9[i] == n9) disable merge;
            if (n_nx == MAX_STATES) $fatal(1, "model: too many states");
            nx_prev[n_nx]  = value;
            nx_rises[n_nx] = rises;
            nx_n9[n_nx]    = n9;
            n_nx++;
          end
        end
      end
      for (int i = 0; i < n_nx; i++) begin
        st_prev[i]  = nx_prev[i];
        st_rises[i] = nx_rises[i];
        st_n9[i]    = nx_n9[i];
      end
      n_st = n_nx;

      // samples before the next SLICE edge's window see the same level and change nothing
      skip_to = n + 1;
      if (known && slice_index + 1 < n_slice) begin
        index = first_after(slice_t[slice_index + 1] - WINDOW_NS - 0.0005, 0) - next_rise + 2;
        if (index > skip_to) skip_to = index;
      end else if (known) begin
        skip_to = TIMEOUT_EDGE;
      end
      n = skip_to;
    end

    if (n_st > 0) add_result(1'b1, COUNT_MAX, gated_edge(TIMEOUT_EDGE));
  endtask

  // the first gated CLK rise after TE rises or PD falls, with every alternative that its timing allows
  bit start_near_clk;
  task automatic model_segment();
    int  c, last_fall, next_fall;
    bit  clk_high;
    n_out = 0;
    start_near_clk = 1'b0;
    c = first_after(seg_start, 0);

    // the first CLK rise after the start, and the one after it if the start is close before it
    model_from(c < n_rise ? rise_t[c] : 1.0e30, c + 1);
    if (c < n_rise && rise_t[c] - seg_start < WINDOW_NS) begin
      model_from(c + 1 < n_rise ? rise_t[c + 1] : 1.0e30, c + 2);
      start_near_clk = 1'b1;
    end
    // the CLK rise just before the start, if the start is close after it
    if (c > 0 && seg_start - rise_t[c - 1] < WINDOW_NS) begin
      model_from(rise_t[c - 1], c);
      start_near_clk = 1'b1;
    end

    // PD falling while CLK is high can pass a shortened first gated pulse, at once
    if (seg_via_pd) begin
      last_fall = first_after(seg_start, 1) - 1;
      next_fall = last_fall + 1;
      clk_high  = c > 0 && (last_fall < 0 || rise_t[c - 1] > fall_t[last_fall]);
      if (clk_high || (next_fall < n_fall && fall_t[next_fall] - seg_start < WINDOW_NS) ||
          (last_fall >= 0 && seg_start - fall_t[last_fall] < WINDOW_NS))
        model_from(seg_start, c);
    end
  endtask

  // SEGMENTS
  task automatic begin_segment(input bit via_pd);
    seg_start      = $realtime;
    seg_via_pd     = via_pd;
    seg_lo         = WIN_LO;
    seg_hi         = WIN_HI;
    seg_bad        = 1'b0;
    seg_why        = "";
    obs_done       = 1'b0;
    obs_count      = 0;
    obs_pass       = 1'b0;
    seg_active     = 1'b1;
  endtask

  task automatic end_segment(input bit by_pd);
    bit    matched;
    int    which, results;
    string list, got;

    seg_active = 1'b0;
    seg_end    = $realtime;
    model_segment();
    checks++;

    matched = 1'b0;
    which   = -1;
    results = 0;
    for (int i = 0; i < n_out; i++) begin
      if (out_done[i]) results++;
      if (!out_done[i] && !obs_done) begin
        matched = 1'b1;
        which   = i;
      end
      if (out_done[i] && obs_done && (out_t[i] - obs_t) < 0.005 && (obs_t - out_t[i]) < 0.005 &&
          out_count[i] == obs_count && out_pass[i] == obs_pass) begin
        matched = 1'b1;
        which   = i;
      end
    end

    if (!matched || seg_bad) begin
      list = "";
      for (int i = 0; i < n_out; i++) begin
        if (!out_done[i])        list = {list, " [not done]"};
        else if (out_timeout[i]) list = {list, $sformatf(" [timeout at %0.3f]", out_t[i])};
        else list = {list, $sformatf(" [COUNT %0d PASS %0d DONE at %0.3f]", out_count[i], out_pass[i], out_t[i])};
      end
      if (obs_done) got = $sformatf("COUNT %0d PASS %0d DONE at %0.3f", obs_count, obs_pass, obs_t);
      else          got = "no DONE";
      if (!seg_bad) seg_why = "no matching result";
      report_failure($sformatf("segment %0.3f to %0.3f ns, WIN %0d..%0d, SLICE period %0.1f ns (mode %0d): %s; got %s; model:%s",
                               seg_start, seg_end, seg_lo, seg_hi, slice_period_ns, slice_mode, seg_why, got, list));
    end else begin
      // COVERAGE OF THE MATCHED RESULT
      if (results > 1) covered[BIN_TWO_COUNTS]++;
      if (start_near_clk) covered[BIN_START_AT_CLK]++;
      if (slice_min_ns < MIN_HALF_NS && slice_mode == SLICE_RUNNING) covered[BIN_NARROW]++;
      if (seg_via_pd) covered[BIN_START_BY_PD]++;
      if (!obs_done) covered[by_pd ? BIN_CUT_BY_PD : BIN_CUT_BY_TE]++;
      if (obs_done) covered[BIN_CLEARED_AFTER_DONE]++;
      if (obs_done && out_timeout[which]) covered[slice_mode == SLICE_RUNNING ? BIN_TIMEOUT : BIN_TIMEOUT_NO_EDGES]++;
      if (obs_done && !out_timeout[which]) begin
        if (obs_count < 64) covered[BIN_FAST]++;
        if (obs_count >= 120 && obs_count <= 136) covered[BIN_NEAR_2MHZ]++;
        if (obs_count == COUNT_MAX) covered[BIN_SATURATED]++;
        if (obs_count == COUNT_MAX && obs_pass) covered[BIN_SATURATED_PASS]++;
        if (obs_count == seg_lo && obs_pass) covered[BIN_LO_IN]++;
        if (obs_count + 1 == seg_lo && !obs_pass) covered[BIN_LO_OUT]++;
        if (obs_count == seg_hi && obs_pass) covered[BIN_HI_IN]++;
        if (obs_count == seg_hi + 1 && !obs_pass) covered[BIN_HI_OUT]++;
        if (seg_lo > seg_hi) covered[BIN_EMPTY_WINDOW]++;
      end
    end
  endtask

  // an idle stretch (TE low or PD high) must show cleared outputs throughout
  task automatic end_idle();
    if ($realtime - run_fall_t > 1.0 && {COUNT, PASS, DONE} !== 12'd0) idle_bad = 1'b1;
    clear_checks++;
    if (idle_bad) report_failure($sformatf("outputs not cleared while TE low or PD high since %0.3f ns", run_fall_t));
    idle_bad = 1'b0;
  endtask

  // INPUT DRIVER
  task automatic drive(input logic te, input logic pd);
    bit was_run, now_run, via_pd;
    was_run = TE && !PD;
    now_run = te && !pd;
    via_pd  = PD && !pd && te;
    if (was_run && !now_run) end_segment(pd);
    if (!was_run && now_run) end_idle();
    TE = te;
    PD = pd;
    if (!was_run && now_run) begin_segment(via_pd);
    if (was_run && !now_run) begin
      run_fall_t = $realtime;
      idle_bad   = 1'b0;
      #1.0;
      if ({COUNT, PASS, DONE} !== 12'd0) idle_bad = 1'b1;
    end
  endtask

  task automatic stop_run();
    if (uniform(0.0, 1.0) < 0.5) drive(1'b0, PD);
    else                         drive(TE, 1'b1);
  endtask

  // TE rises with PD low, or PD falls with TE high; sometimes placed within a nanosecond of a CLK rise
  task automatic start_run(input bit by_pd);
    if (by_pd) drive(1'b1, 1'b1);
    else       drive(1'b0, 1'b0);
    #(uniform(20.0, 400.0));
    if (uniform(0.0, 1.0) < 0.2) begin
      @(posedge CLK);
      #(CLK_NS + uniform(-1.0, 1.0));
    end
    if (by_pd) drive(1'b1, 1'b0);
    else       drive(1'b1, 1'b0);
  endtask

  // STIMULUS CHOICES
  int nominal_count;

  task automatic pick_oscillator(output int mode);
    real u;
    u = uniform(0.0, 1.0);
    mode            = SLICE_RUNNING;
    slice_duty      = uniform(0.35, 0.65);
    slice_jitter    = uniform(0.0, 0.03);
    slice_min_ns    = MIN_HALF_NS;
    if (u < 0.35)      slice_period_ns = log_uniform(140.0, 4000.0);
    else if (u < 0.65) slice_period_ns = uniform(118.0, 138.0) * CLK_NS / PERIODS;   // near 2 MHz
    else if (u < 0.77) slice_period_ns = uniform(4000.0, 10400.0);                   // saturates
    else if (u < 0.84) slice_period_ns = uniform(10400.0, 10900.0);                  // ends near the timeout
    else if (u < 0.89) slice_period_ns = log_uniform(10900.0, 40000.0);              // times out
    else if (u < 0.92) mode = SLICE_LOW;
    else if (u < 0.95) mode = SLICE_HIGH;
    else if (u < 0.97) slice_period_ns = log_uniform(140.0, 40000.0);
    else begin                                  // pulses of 3 to 60 ns, which the synchroniser may miss
      slice_period_ns = uniform(140.0, 1000.0);
      slice_duty      = uniform(3.0, 60.0) / slice_period_ns;
      slice_min_ns    = 3.0;
    end
    nominal_count = mode != SLICE_RUNNING ? COUNT_MAX : $rtoi(PERIODS * slice_period_ns / CLK_NS + 0.5);
    if (nominal_count > COUNT_MAX) nominal_count = COUNT_MAX;
  endtask

  function int clamp_count(input int value);
    return value < 0 ? 0 : value > COUNT_MAX ? COUNT_MAX : value;
  endfunction

  task automatic pick_window();
    real u;
    int  lo, hi;
    u = uniform(0.0, 1.0);
    if (u < 0.25) begin                         // lower edge at the count
      lo = clamp_count(nominal_count + pick(-1, 1));
      hi = clamp_count(lo + pick(0, 40));
    end else if (u < 0.50) begin                // upper edge at the count
      hi = clamp_count(nominal_count + pick(-1, 1));
      lo = clamp_count(hi - pick(0, 40));
    end else if (u < 0.60) begin
      lo = 0;
      hi = COUNT_MAX;
    end else if (u < 0.70) begin                // either order, so sometimes empty
      lo = pick(0, COUNT_MAX);
      hi = pick(0, COUNT_MAX);
    end else begin                              // a tester's window
      lo = clamp_count(nominal_count - pick(0, 20));
      hi = clamp_count(nominal_count + pick(0, 20));
    end
    WIN_LO = lo;
    WIN_HI = hi;
  endtask

  // SEQUENCE
  initial begin
    int  mode, limit;
    bit  late, by_pd;
    real expected_ns, late_ns;

    for (int i = 0; i < BINS; i++) covered[i] = 0;

    #1;
    TE = 1'b0;
    PD = 1'b1;
    #500;
    for (int m = 0; m < MEASUREMENTS; m++) begin
      pick_oscillator(mode);
      pick_window();

      // the oscillator runs before the start, or starts up to 3 us after it
      late    = uniform(0.0, 1.0) < 0.3;
      late_ns = late ? uniform(0.0, 3000.0) : 0.0;
      set_slice(late ? SLICE_LOW : mode);
      by_pd = uniform(0.0, 1.0) < 0.3;
      start_run(by_pd);
      if (late) begin
        #(late_ns);
        set_slice(mode);
      end

      // a TE low or PD high pulse of 3 ns to 2 us anywhere in the count or just after it
      expected_ns = mode == SLICE_RUNNING ? (IGNORE + PERIODS) * slice_period_ns + 5 * CLK_NS : TIMEOUT_EDGE * CLK_NS;
      if (expected_ns > TIMEOUT_EDGE * CLK_NS) expected_ns = TIMEOUT_EDGE * CLK_NS;
      if (uniform(0.0, 1.0) < 0.25) begin
        #(uniform(0.0, 1.1 * expected_ns));
        stop_run();
        #(log_uniform(3.0, 2000.0));
        if (!TE) drive(1'b1, PD);
        if (PD)  drive(TE, 1'b0);
      end

      // to DONE, which must come within the timeout, then hold the result a while
      limit = n_rise + TIMEOUT_EDGE + 4;
      wait (DONE === 1'b1 || n_rise >= limit);
      #(uniform(0.0, 2000.0));
      stop_run();
      #(uniform(20.0, 300.0));
    end

    // RESULTS
    for (int i = 0; i < BINS; i++) begin
      $display("covered %4d: %s", covered[i], bin_name[i]);
      if (covered[i] == 0) report_failure($sformatf("no case of: %s", bin_name[i]));
    end
    $display("seed = %0d", seed);
    $display("checks = %0d", checks);
    $display("clear_checks = %0d", clear_checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
