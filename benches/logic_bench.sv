`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD = 50.0;
  localparam int  RUN_LIMIT = 40000;      // clocks, above two searches or nine timed-out trials
  localparam int  TIMEOUT_CLOCKS = 2048;
  localparam int  TARGET_COUNT = 512;
  localparam int  COUNT_LOW = 505;
  localparam int  COUNT_HIGH = 519;
  localparam int  COUNT_MAX = 1023;
  localparam int  RESET_CLOCKS = 40;
  localparam int  HG_RESET_CLOCKS = 80;   // reset after the check trial
  localparam real TARGET_SLOPE = 20.0e3;  // V/s

  // CLOCK, RTL AND MODEL
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic       rst_n;                  // unknown until the first run drives it
  logic       ramp_run = 1'b0;
  logic [3:0] start_code = '0;
  logic       cal_req = 1'b0;
  logic       trim_force = 1'b0;
  logic [5:0] trim_in = '0;
  logic       hg_en = 1'b1;           // every run starts with ramp_hg on
  logic       cmp_out;                // comparator as the RTL sees it
  logic       cmp_model;              // comparator of the model
  logic       cal_busy, cal_done, cal_fail, int_rst, win_sel, cmp_en;
  logic       hg_on, win_hg, cmp_sel, cal_fail_hg;
  logic [5:0] trim_code;
  logic [3:0] start_sel;
  logic [9:0] cal_count, cal_count_hg;
  real        ramp_out, ramp_hg;

  skiramp_ctrl ctrl (
    .clk, .rst_n, .ramp_run, .start_code, .cal_req, .trim_force, .trim_in, .hg_en, .cmp_out,
    .cal_busy, .cal_done, .cal_fail, .trim_code, .start_sel, .int_rst, .win_sel, .cmp_en, .cal_count,
    .hg_on, .win_hg, .cmp_sel, .cal_count_hg, .cal_fail_hg
  );

  skiramp_analog analog (
    .en(rst_n), .int_rst, .trim_code, .start_sel, .win_sel, .cmp_en, .hg_on, .win_hg, .cmp_sel, .ramp_out, .ramp_hg,
    .cmp_out(cmp_model)
  );

  // The comparator's reference sits on the lower tap of the window of the selected ramp
  logic reference_low;
  assign reference_low = (cmp_sel === 1'b1) ? (win_sel === 1'b0 && win_hg === 1'b1) : (win_sel === 1'b0);

  // CHATTER
  // A 1-0-1 burst over five clocks from the first crossing of every trial. The low lasts one clock, so the
  // synchronizer takes exactly one low sample just after the reference has moved.
  logic chatter = 1'b0;
  logic chatter_active = 1'b0;
  logic chatter_value = 1'b0;
  int   chatter_bursts = 0;
  int   chatter_lows = 0;                 // clock edges that sampled the low of a burst

  always @(posedge cmp_model) begin
    if (chatter && reference_low) begin
      chatter_bursts++;
      chatter_active = 1'b1;
      chatter_value  = 1'b1;
      #100 chatter_value = 1'b0;
      #50  chatter_value = 1'b1;
      #100 chatter_active = 1'b0;
    end
  end

  assign cmp_out = chatter_active ? chatter_value : cmp_model;

  // BLOCK TABLES
  // logic_blocks_tt.dat holds round figures near a typical transistor run of the blocks: I(k) = 23.47 uA
  // over (94 + k) units, 10 pF, level terms near 1e-4/V and a buffer error falling linearly from 80 uV at
  // 0.3 V to -70 uV at 1.6 V. Its comparator offsets of 4 and 6 mV, with 4.5 mV of hysteresis and 92 ns of
  // delay, came from an early comparator deck that ramped too briefly to each tap; they are kept because
  // 2 mV between the taps is a harder case than the 5.1 and 5.1 mV that the cal bench now reads. The
  // window taps are ideal, because string mismatch belongs to the cal bench. For ramp_hg it holds g = 0.25
  // and an HG buffer error falling linearly from 0.20 mV at 0.3 V to 0.15 mV at 0.8 V. Every other table
  // scales the typical currents by 1/RC, and GAIN_OFF replaces g.
  localparam string TYPICAL_TABLE = "tests/cases/logic_blocks_tt.dat";
  localparam real RC_LOW = 0.75;
  localparam real RC_HIGH = 1.25;
  localparam real RC_DRIFT = 1.10;        // change of RC between the two searches of the cal_req run
  localparam real RC_TIE = 0.9948;        // from start code 15, k = 23 and k + 1 read 510 and 514
  localparam real RC_FAST = 0.60;
  localparam real RC_SLOW = 2.50;
  localparam real GAIN_OFF = 0.255;       // g 2% high, which shortens the check count by 2%
  localparam int  HG_COUNT_SPREAD = 4;    // half a trim step and the 2 mV between the taps' offsets

  // Kept counts at the edges of the 505 to 519 window, from start code 15
  localparam real RC_COUNT_519 = 1.2610;  // code 0
  localparam real RC_COUNT_520 = 1.2635;
  localparam real RC_COUNT_505 = 0.7338;  // code 63
  localparam real RC_COUNT_504 = 0.7325;

  real typical_current [64];
  real typical_gain;

  task automatic load_tables();
    string path;
    if (!$value$plusargs("table=%s", path))
      path = TYPICAL_TABLE;
    analog.load(path);
    for (int code = 0; code < 64; code++)
      typical_current[code] = analog.current[code];
    typical_gain = analog.gain_hg;
  endtask

  task automatic set_rc(input real rc);
    for (int code = 0; code < 64; code++)
      analog.current[code] = typical_current[code] / rc;
  endtask

  task automatic stall_ramp();
    for (int code = 0; code < 64; code++)
      analog.current[code] = 0.0;
  endtask

  // COUNT PREDICTION
  // The ramp starts on the clock edge that opens the reset switch, so both comparator edges of a trial fall at
  // a fixed phase of the clock, and the RTL's count is the number of clock edges between them.
  localparam real EDGE_GUARD_NS = 0.002;

  int  predicted_count [64];
  int  predicted_length [64];             // clocks from the release to the end of the trial
  int  predicted_window [64];             // count before saturation
  real predicted_slope [64];              // mean slope across the window, V/s
  real window_slope;                      // slope that reads 512 counts across the model's window
  bit  predicted_close [64];              // a comparator edge within EDGE_GUARD_NS of a clock edge

  // Integrator level at which ramp_out reaches a threshold
  function automatic real level_at(input real threshold);
    real level;
    level = threshold;
    repeat (4) level = threshold - analog.buffer_offset(level);
    return level;
  endfunction

  // Ramp time in ns between two levels, Simpson's rule on 1/rate
  localparam int INTERVALS = 16;

  function automatic real ramp_ns(input logic [5:0] code, input real from, input real to);
    real step, sum;
    step = (to - from) / INTERVALS;
    sum = 1.0 / analog.rate(code, from) + 1.0 / analog.rate(code, to);
    for (int i = 1; i < INTERVALS; i++)
      sum += (i % 2 ? 4.0 : 2.0) / analog.rate(code, from + i * step);
    return 1.0e9 * sum * step / 3.0;
  endfunction

  // Index of the first clock edge after a time, counted from the release edge
  function automatic int edge_after(input real time_ns);
    return int'($floor(time_ns / PERIOD)) + 1;
  endfunction

  function automatic bit near_edge(input real time_ns);
    real clocks;
    clocks = time_ns / PERIOD;
    return clocks - $floor(clocks) < EDGE_GUARD_NS / PERIOD || $ceil(clocks) - clocks < EDGE_GUARD_NS / PERIOD;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // One trial whose comparator passes two integrator levels, from the release level
  task automatic predict_trial(input logic [5:0] code, input real from, input real low_level, input real high_level,
                               output int count, output int length, output int window, output real slope,
                               output bit close);
    real low_ns, high_ns;
    int  low_edge, high_edge;
    close = 1'b0;
    if (analog.current[code] <= 0.0) begin
      window = COUNT_MAX + 1;
      slope  = 0.0;
      count  = COUNT_MAX;
      length = TIMEOUT_CLOCKS;
    end else begin
      low_ns  = ramp_ns(code, from, low_level) + 1.0e9 * analog.delay_s;
      high_ns = ramp_ns(code, from, high_level) + 1.0e9 * analog.delay_s;
      low_edge  = edge_after(low_ns);
      high_edge = edge_after(high_ns);
      close  = near_edge(low_ns) || near_edge(high_ns);
      window = high_edge - low_edge;
      slope  = 1.0e9 * (high_level - low_level) / (high_ns - low_ns);

      // Two flops of synchronizer, then the stop; a trial that would stop after the timeout reads as slow
      if (high_edge + 2 > TIMEOUT_CLOCKS) begin
        count  = COUNT_MAX;
        length = TIMEOUT_CLOCKS;
      end else begin
        count  = window > COUNT_MAX ? COUNT_MAX : window;
        length = high_edge + 2;
      end
    end
  endtask

  task automatic predict(input logic [3:0] start);
    real start_level, low_level, high_level, slope;
    int  count, length, window;
    bit  close;
    start_level = analog.start_level[start] + analog.ota_offset;
    low_level   = level_at(analog.window_low + analog.offset_low + analog.hysteresis / 2);
    high_level  = level_at(analog.window_high + analog.offset_high + analog.hysteresis / 2);
    window_slope = (high_level - low_level) / (1.0e-9 * TARGET_COUNT * PERIOD);
    for (int code = 0; code < 64; code++) begin
      predict_trial(code, start_level, low_level, high_level, count, length, window, slope, close);
      predicted_count[code]  = count;
      predicted_length[code] = length;
      predicted_window[code] = window;
      predicted_slope[code]  = slope;
      predicted_close[code]  = close;
    end
  endtask

  // CHECK TRIAL PREDICTION
  // ramp_hg runs from start code 0 across the 384 and 512 mV taps, both with the lower tap's offset.
  int  check_count;
  int  check_length;
  bit  check_close;

  // Integrator level at which ramp_hg reaches a threshold, through hg = W + g (v - V0) with W the wiper
  function automatic real hg_level_at(input real threshold, input real wiper, input real release_level);
    real level;
    level = threshold;
    repeat (4) level = threshold - analog.buffer_hg_offset(level);
    return release_level + (level - wiper) / analog.gain_hg;
  endfunction

  task automatic predict_check(input logic [5:0] code);
    real wiper, release_level, low_level, high_level, slope;
    int  window;
    wiper         = analog.start_level[0];
    release_level = wiper + analog.ota_offset;
    low_level     = hg_level_at(analog.window_hg + analog.offset_low + analog.hysteresis / 2, wiper, release_level);
    high_level    = hg_level_at(analog.window_low + analog.offset_low + analog.hysteresis / 2, wiper, release_level);
    predict_trial(code, release_level, low_level, high_level, check_count, check_length, window, slope, check_close);
  endtask

  // EXPECTED SEARCH
  // The tie rule is the RTL's: the count nearer 512 wins, and k is kept on a tie.
  localparam int SEARCH_TRIALS = 9;       // six bits, two final trials and the check trial
  int expected_trials;
  int expected_code   [SEARCH_TRIALS];
  int expected_start  [SEARCH_TRIALS];
  int expected_count  [SEARCH_TRIALS];
  int expected_length [SEARCH_TRIALS];
  bit expected_close  [SEARCH_TRIALS];
  bit expected_hg     [SEARCH_TRIALS];    // trial timed on ramp_hg
  bit hg_expected;                        // hg_en when the search starts, so the check trial runs
  int search_kept;                        // k, the code the successive approximation leaves
  int search_code;                        // code after the two final trials
  int best_code;                          // nearest count to 512 over the table, lower code on a tie

  function automatic int distance(input int count);
    return count > TARGET_COUNT ? count - TARGET_COUNT : TARGET_COUNT - count;
  endfunction

  function automatic bit count_fails(input int count);
    return count < COUNT_LOW || count > COUNT_HIGH;
  endfunction

  task automatic expect_trial(input int code, input int start, input bit on_hg);
    expected_code[expected_trials]   = code;
    expected_start[expected_trials]  = start;
    expected_hg[expected_trials]     = on_hg;
    expected_count[expected_trials]  = on_hg ? check_count : predicted_count[code];
    expected_length[expected_trials] = on_hg ? check_length : predicted_length[code];
    expected_close[expected_trials]  = on_hg ? check_close : predicted_close[code];
    expected_trials++;
  endtask

  task automatic expect_search(input logic [3:0] start);
    int kept, code;
    kept = 0;
    expected_trials = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      code = kept | (1 << bit_index);
      expect_trial(code, start, 1'b0);
      if (predicted_count[code] <= TARGET_COUNT)
        kept = code;
    end
    expect_trial(kept, start, 1'b0);
    search_kept = kept;
    search_code = kept;
    if (kept != 63) begin
      expect_trial(kept + 1, start, 1'b0);
      if (distance(predicted_count[kept + 1]) < distance(predicted_count[kept]))
        search_code = kept + 1;
    end
    best_code = 0;
    for (code = 1; code < 64; code++)
      if (distance(predicted_count[code]) < distance(predicted_count[best_code]))
        best_code = code;

    hg_expected = hg_en;
    check_count = 0;
    if (hg_expected) begin
      predict_check(search_code);
      expect_trial(search_code, 0, 1'b1);
    end
  endtask

  // Predicted search for a table, start code and hg_en
  task automatic prepare(input logic [3:0] start);
    predict(start);
    expect_search(start);
  endtask

  // TRIAL MONITOR
  // The window is timed on the model's own comparator, so chatter added after it does not reach the count.
  localparam int MAX_TRIALS = 16;
  bit   monitor_on = 1'b0;
  int   trials;
  int   trial_code   [MAX_TRIALS];
  int   trial_start  [MAX_TRIALS];
  int   trial_window [MAX_TRIALS];
  bit   trial_closed [MAX_TRIALS];
  int   trial_length [MAX_TRIALS];
  bit   trial_hg     [MAX_TRIALS];        // comparator on ramp_hg and the 384 mV tap at the release
  bit   trial_main   [MAX_TRIALS];        // comparator on ramp_out and the 512 mV tap at the release
  int   window_state;                     // 0 below the low tap, 1 inside the window, 2 past the high tap
  int   clock_index = 0;
  int   last_trial_end;                   // clock index of the last int_rst rise in a search
  int   busy_end;                         // clock index of the last cal_busy fall
  int   cmp_off_clock;                    // clock index of the last cmp_en fall
  int   start_sel_moves;                  // in a search, from its first release
  bit   start_sel_in_ramp;                // start_sel moved while the integrator ran
  logic [3:0] start_sel_last;
  int   hg_on_moves;
  int   hg_on_clock;                      // clock index of the last hg_on move
  bit   hg_selected;                      // cmp_sel or win_hg seen high
  bit   ramp_hg_seen;                     // ramp_hg seen away from 0 V

  always @(negedge int_rst) begin
    if (monitor_on && cal_busy === 1'b1) begin
      if (trials < MAX_TRIALS) begin
        trial_code[trials]   = trim_code;
        trial_start[trials]  = start_sel;
        trial_window[trials] = 0;
        trial_closed[trials] = 1'b0;
        trial_length[trials] = 0;
        trial_hg[trials]     = cmp_sel === 1'b1 && win_hg === 1'b1 && win_sel === 1'b0;
        trial_main[trials]   = cmp_sel === 1'b0 && win_hg === 1'b0 && win_sel === 1'b0;
      end
      trials++;
      window_state = 0;
    end
  end

  always @(posedge cmp_model) begin
    if (monitor_on && cal_busy === 1'b1 && int_rst === 1'b0 && trials > 0) begin
      if (window_state == 0 && reference_low)
        window_state = 1;
      else if (window_state == 1 && !reference_low) begin
        window_state = 2;
        if (trials <= MAX_TRIALS)
          trial_closed[trials - 1] = 1'b1;
      end
    end
  end

  always @(posedge clk) begin
    clock_index++;
    if (chatter_active && !chatter_value)
      chatter_lows++;
    if (monitor_on && cal_busy === 1'b1 && trials > 0 && trials <= MAX_TRIALS) begin
      if (int_rst === 1'b0)
        trial_length[trials - 1]++;
      if (window_state == 1)
        trial_window[trials - 1]++;
    end
  end

  always @(posedge int_rst) if (monitor_on && cal_busy === 1'b1) last_trial_end = clock_index;

  always @(negedge cal_busy) if (monitor_on) busy_end = clock_index;

  always @(negedge cmp_en) if (monitor_on) cmp_off_clock = clock_index;

  // Sampled on falling edges, where int_rst has settled after the rising edge that moved start_sel
  always @(negedge clk) begin
    if (monitor_on && cal_busy === 1'b1 && trials > 0 && start_sel !== start_sel_last) begin
      start_sel_moves++;
      if (int_rst !== 1'b1)
        start_sel_in_ramp = 1'b1;
    end
    start_sel_last = start_sel;
  end

  always @(hg_on) begin
    if (monitor_on) begin
      hg_on_moves++;
      hg_on_clock = clock_index;
    end
  end

  always @(posedge clk) begin
    if (monitor_on && (cmp_sel !== 1'b0 || win_hg !== 1'b0))
      hg_selected = 1'b1;
    if (monitor_on && ramp_hg != 0.0)
      ramp_hg_seen = 1'b1;
  end

  // UNKNOWN OUTPUTS
  localparam int OUTPUT_BITS = 40;
  logic [OUTPUT_BITS - 1:0] outputs;
  int                       x_bits;       // unknown output bits on clock edges since the last release

  assign outputs = {cal_busy, cal_done, cal_fail, trim_code, start_sel, int_rst, win_sel, cmp_en, cal_count,
                    hg_on, win_hg, cmp_sel, cal_count_hg, cal_fail_hg};

  always @(posedge clk) begin
    if (monitor_on && rst_n === 1'b1 && ^outputs === 1'bx)
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          x_bits++;
  end

  task automatic clear_monitor();
    trials = 0;
    window_state = 0;
    last_trial_end = 0;
    busy_end = 0;
    cmp_off_clock = 0;
    start_sel_moves = 0;
    start_sel_in_ramp = 1'b0;
    hg_on_moves = 0;
    hg_selected = 1'b0;
    ramp_hg_seen = 1'b0;
    x_bits = 0;
  endtask

  // CASES
  localparam int CASES = 28;
  localparam int RESET_VALUES = 0, CODE_TYPICAL = 1, CAL_REQ = 2, CODE_RC_LOW = 3, RUN_AT_SEARCH_END = 4,
                 CODE_RC_HIGH = 5, RELEASE_WITH_RAMP_RUN = 6, FINAL_UPPER = 7, FINAL_TIE = 8, OUT_OF_RANGE = 9,
                 SLOW = 10, STUCK_RAMP = 11, CHATTER = 12, START_CODE_IN_WINDOW = 13, TRIM_FORCE = 14,
                 CODE_BEFORE_RELEASE = 15, CAL_FAIL_519 = 16, CAL_FAIL_520 = 17, CAL_FAIL_505 = 18,
                 CAL_FAIL_504 = 19, HG_CHECK = 20, HG_RESET_AFTER_CHECK = 21, HG_GAIN_OFF = 22, HG_OFF = 23,
                 HG_BETWEEN_RAMPS = 24, HG_DURING_SEARCH = 25, HG_TRIM_FORCE = 26, COMPARATOR_OFF = 27;

  string case_name [CASES] = '{"reset_values", "code_typical", "cal_req", "code_rc_low", "run_at_search_end",
                               "code_rc_high", "release_with_ramp_run", "final_upper", "final_tie",
                               "out_of_range", "slow", "stuck_ramp", "chatter", "start_code_in_window",
                               "trim_force", "code_before_release", "cal_fail_519", "cal_fail_520",
                               "cal_fail_505", "cal_fail_504", "hg_check", "hg_reset_after_check",
                               "hg_gain_off", "hg_off", "hg_between_ramps", "hg_during_search",
                               "hg_trim_force", "comparator_off"};

  // Run that holds each case; some runs check more than one case on a search
  int case_run [CASES] = '{0, 1, 1, 2, 2, 3, 3, 1, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 1, 2, 16, 17, 18,
                           19, 20, 20};
  localparam int RUNS = 21;

  string reason [CASES];
  string note [CASES];
  bit    reported [CASES];
  int    failures = 0;

  function automatic void expect_true(input int which, input bit condition, input string message);
    if (!condition && reason[which] == "")
      reason[which] = message;
  endfunction

  task automatic report(input int which);
    if (reported[which])
      return;
    reported[which] = 1'b1;
    if (reason[which] == "" && note[which] == "")
      $display("PASS %s", case_name[which]);
    else if (reason[which] == "")
      $display("PASS %s: %s", case_name[which], note[which]);
    else begin
      failures++;
      $display("FAIL %s: %s", case_name[which], reason[which]);
    end
  endtask

  // Reset with the given inputs, release between clock edges
  task automatic reset_dut(input logic run_high, input logic force_code, input logic [5:0] forced,
                           input logic [3:0] start);
    monitor_on = 1'b0;
    rst_n = 1'b0;
    ramp_run = run_high;
    trim_force = force_code;
    trim_in = forced;
    cal_req = 1'b0;
    start_code = start;
    chatter = 1'b0;
    repeat (3) @(negedge clk);
    clear_monitor();
    #5 rst_n = 1'b1;
    monitor_on = 1'b1;
  endtask

  // A cal_req pulse between ramps
  task automatic request_search();
    clear_monitor();
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
  endtask

  task automatic wait_search_end(input int which);
    int clocks;
    clocks = 0;
    while (cal_busy !== 1'b0 && clocks < RUN_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    expect_true(which, cal_busy === 1'b0, "search did not end");
  endtask

  // A 5-clock ramp and 3 clocks of the reset after it, in which the codes are taken
  task automatic short_ramp();
    ramp_run = 1'b1;
    repeat (5) @(negedge clk);
    ramp_run = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  function automatic string percent(input real fraction);
    return $sformatf("%+.2f%%", 100.0 * fraction);
  endfunction

  // Every trial against the predicted search, then the kept code and its flags. The slope is checked where the
  // trim covers the table, because past the ends of the range the search cannot come within half a step.
  task automatic check_search(input int which, input logic [3:0] start, input bit in_range);
    int  measured, neighbour, count, hold;
    real error, step, limit;
    for (int i = 0; i < expected_trials; i++)
      expect_true(which, !expected_close[i],
                  $sformatf("a comparator edge at code %0d lies within 2 ps of a clock edge", expected_code[i]));
    expect_true(which, search_code == best_code,
                $sformatf("the search can reach code %0d, the best of the table is %0d", search_code, best_code));
    expect_true(which, trials == expected_trials, $sformatf("%0d trials, expected %0d", trials, expected_trials));
    for (int i = 0; i < trials && i < expected_trials && i < MAX_TRIALS; i++) begin
      expect_true(which, trial_code[i] == expected_code[i],
                  $sformatf("trial %0d ran code %0d, expected %0d", i, trial_code[i], expected_code[i]));
      expect_true(which, trial_start[i] == expected_start[i],
                  $sformatf("trial %0d started at code %0d, expected %0d", i, trial_start[i], expected_start[i]));
      expect_true(which, expected_hg[i] ? trial_hg[i] : trial_main[i],
                  $sformatf("trial %0d not released on %s", i, expected_hg[i] ? "ramp_hg and the 384 mV tap" :
                            "ramp_out and the 512 mV tap"));
      measured = trial_closed[i] ? trial_window[i] : COUNT_MAX + 1;
      if (measured > COUNT_MAX || trial_length[i] >= TIMEOUT_CLOCKS)
        measured = COUNT_MAX;
      expect_true(which, measured == expected_count[i],
                  $sformatf("trial %0d at code %0d counted %0d, the table gives %0d", i, trial_code[i], measured,
                            expected_count[i]));
      expect_true(which, trial_length[i] == expected_length[i],
                  $sformatf("trial %0d at code %0d ran %0d clocks, expected %0d", i, trial_code[i],
                            trial_length[i], expected_length[i]));
    end

    // start_sel leaves the start code only for the check trial, and only while the integrator is in reset
    expect_true(which, !start_sel_in_ramp, "start_sel moved while the integrator ran");
    expect_true(which, start_sel_moves == (hg_expected && start != 0 ? 2 : 0),
                $sformatf("start_sel moved %0d times during the search", start_sel_moves));
    expect_true(which, start_sel === start,
                $sformatf("start_sel %0d after the search, expected %0d", start_sel, start));
    hold = hg_expected ? HG_RESET_CLOCKS : RESET_CLOCKS;
    expect_true(which, busy_end - last_trial_end == hold,
                $sformatf("cal_busy fell %0d clocks after the last trial, expected %0d", busy_end - last_trial_end,
                          hold));

    count = predicted_count[best_code];
    expect_true(which, trim_code == best_code, $sformatf("kept code %0d, expected %0d", trim_code, best_code));
    expect_true(which, cal_count == count, $sformatf("cal_count %0d, expected %0d", cal_count, count));
    expect_true(which, cal_done === 1'b1, "cal_done low");
    expect_true(which, cal_fail === count_fails(count),
                $sformatf("cal_fail %b with kept count %0d", cal_fail, count));
    expect_true(which, hg_on === hg_expected, $sformatf("hg_on %b after a search started with hg_en %b", hg_on,
                                                         hg_expected));
    expect_true(which, cal_count_hg == check_count,
                $sformatf("cal_count_hg %0d, expected %0d", cal_count_hg, check_count));
    expect_true(which, cal_fail_hg === (hg_expected && count_fails(check_count)),
                $sformatf("cal_fail_hg %b with check count %0d", cal_fail_hg, check_count));
    expect_true(which, cmp_sel === 1'b0 && win_hg === 1'b0 && win_sel === 1'b0, "window selects not back at rest");

    // Checked on every search and reported once at the end. The comparator's power-down steps the shared
    // bias and the string, which must settle in the reset before a release with ramp_run high.
    expect_true(COMPARATOR_OFF, cmp_en === 1'b0 && cmp_off_clock == last_trial_end,
                $sformatf("%s: cmp_en %b, last fall at clock %0d, last trial ended at clock %0d", case_name[which],
                          cmp_en, cmp_off_clock, last_trial_end));
    expect_true(which, x_bits == 0, $sformatf("%0d unknown output bits on clock edges", x_bits));

    // Slope at the kept code, within half the larger step next to it and one count of the slope that reads
    // 512 counts. The offsets at the two taps move that slope off 20 V/ms, which the cal bench budgets, so
    // the error against 20 V/ms is printed and the window's part is left out of the check.
    error = predicted_slope[best_code] / window_slope - 1.0;
    step = 0.0;
    for (neighbour = best_code - 1; neighbour <= best_code + 1; neighbour += 2)
      if (neighbour >= 0 && neighbour < 64 && predicted_slope[best_code] > 0.0)
        if (magnitude(predicted_slope[neighbour] / predicted_slope[best_code] - 1.0) > step)
          step = magnitude(predicted_slope[neighbour] / predicted_slope[best_code] - 1.0);
    limit = step / 2 + 1.0 / TARGET_COUNT;
    note[which] = $sformatf("code %0d, count %0d, cal_fail %b", trim_code, cal_count, cal_fail);
    if (in_range) begin
      note[which] = $sformatf("%s, slope error %s against the window (limit %.2f%%) and %s against 20 V/ms",
                              note[which], percent(error), 100.0 * limit,
                              percent(predicted_slope[best_code] / TARGET_SLOPE - 1.0));
      expect_true(which, magnitude(error) <= limit, $sformatf("slope error %s at code %0d, limit %.2f%%",
                  percent(error), best_code, 100.0 * limit));
    end
  endtask

  // Power-up search on the present table
  task automatic search_case(input int which, input logic [3:0] start, input logic run_high, input bit in_range);
    prepare(start);
    reset_dut(run_high, 1'b0, 6'd0, start);
    wait_search_end(which);
    check_search(which, start, in_range);
  endtask

  // RUNS
  task automatic run_reset_values();
    #1 rst_n = 1'b0;
    #1;
    expect_true(RESET_VALUES, ^outputs !== 1'bx, "unknown output while rst_n is low");
    expect_true(RESET_VALUES, cal_busy === 1 && cal_done === 0 && cal_fail === 0 && trim_code === 32 &&
                start_sel === 0 && int_rst === 1 && win_sel === 0 && cmp_en === 0 && cal_count === 0 &&
                hg_on === 0 && win_hg === 0 && cmp_sel === 0 && cal_count_hg === 0 && cal_fail_hg === 0,
                "wrong reset value");
    set_rc(1.0);
    reset_dut(1'b0, 1'b0, 6'd0, 4'd5);
    repeat (3) @(negedge clk);
    expect_true(RESET_VALUES, cal_busy === 1 && cmp_en === 1 && start_sel === 5 && cal_done === 0 && hg_on === 1,
                "search did not start after release");
    repeat (100) @(negedge clk);
    expect_true(RESET_VALUES, x_bits == 0, $sformatf("%0d unknown output bits on clock edges", x_bits));
    report(RESET_VALUES);
  endtask

  // Power-up search, a ramp with cal_req inside it, then cal_req between ramps after RC has moved.
  // The typical table leaves k = 22 and keeps k + 1, which is the final_upper case.
  task automatic run_typical_and_cal_req();
    int first_code;
    set_rc(1.0);
    search_case(CODE_TYPICAL, 4'd0, 1'b0, 1'b1);
    report(CODE_TYPICAL);
    check_search(FINAL_UPPER, 4'd0, 1'b1);
    expect_true(FINAL_UPPER, search_code == search_kept + 1, "the table does not put k + 1 nearer");
    note[FINAL_UPPER] = $sformatf("k %0d reads %0d, k + 1 reads %0d", search_kept, predicted_count[search_kept],
                                  predicted_count[search_kept + 1]);
    report(FINAL_UPPER);

    // The check trial on the typical table reads 512 within the offsets of the two windows
    check_search(HG_CHECK, 4'd0, 1'b1);
    expect_true(HG_CHECK, hg_expected && trials == expected_trials && trial_hg[trials - 1],
                "no check trial on ramp_hg");
    expect_true(HG_CHECK, distance(cal_count_hg) <= HG_COUNT_SPREAD,
                $sformatf("cal_count_hg %0d, more than %0d from 512", cal_count_hg, HG_COUNT_SPREAD));
    expect_true(HG_CHECK, cal_fail_hg === 1'b0, "cal_fail_hg high on the typical table");
    note[HG_CHECK] = $sformatf("code %0d, cal_count_hg %0d, cal_fail_hg %b, cal_count %0d", trim_code, cal_count_hg,
                               cal_fail_hg, cal_count);
    report(HG_CHECK);
    first_code = trim_code;

    ramp_run = 1'b1;
    repeat (20) @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    repeat (200) @(negedge clk);
    expect_true(CAL_REQ, cal_busy === 1'b0, "request taken during a ramp");
    ramp_run = 1'b0;
    repeat (5) @(negedge clk);
    expect_true(CAL_REQ, cal_busy === 1'b0, "request during the ramp started a search afterwards");

    // The new search takes the start code in place when it starts
    set_rc(RC_DRIFT);
    prepare(4'd15);
    expect_true(CAL_REQ, best_code != first_code, "the drifted table gives the same code");
    start_code = 4'd15;
    request_search();
    repeat (2) @(negedge clk);
    expect_true(CAL_REQ, cal_busy === 1'b1, "cal_req between ramps did not start a search");
    expect_true(CAL_REQ, cal_done === 1'b0, "cal_done not cleared");
    expect_true(CAL_REQ, start_sel === 4'd15, "start code not taken by the new search");
    wait_search_end(CAL_REQ);
    check_search(CAL_REQ, 4'd15, 1'b1);
    report(CAL_REQ);
  endtask

  // ramp_run rises after the first trial and must wait for the end of the search. The check trial runs at
  // start code 0, so the reset after it starts with a 120 mV step of the wipers back to code 15.
  task automatic run_rc_low();
    int  release_clock;
    real start_level;
    set_rc(RC_LOW);
    prepare(4'd15);
    reset_dut(1'b0, 1'b0, 6'd0, 4'd15);
    @(negedge win_sel);
    ramp_run = 1'b1;
    wait (cal_done === 1'b1);
    #1;
    expect_true(HG_RESET_AFTER_CHECK,
                trials == expected_trials && trial_hg[trials - 1] && trial_start[trials - 1] == 0,
                "the search did not end with the check trial at start code 0");
    expect_true(HG_RESET_AFTER_CHECK, int_rst === 1'b1 && start_sel === 4'd15 && cmp_sel === 1'b0,
                $sformatf("after the check trial int_rst %b, start_sel %0d, cmp_sel %b", int_rst, start_sel,
                          cmp_sel));
    while (cal_busy !== 1'b0) begin
      @(posedge clk);
      #1;
      if (cal_busy === 1'b1) begin
        expect_true(RUN_AT_SEARCH_END, int_rst === 1'b1, "int_rst fell before cal_busy");
        expect_true(HG_RESET_AFTER_CHECK, start_sel === 4'd15, $sformatf("start_sel %0d in the reset", start_sel));
      end
    end
    release_clock = clock_index;
    expect_true(RUN_AT_SEARCH_END, release_clock - last_trial_end >= RESET_CLOCKS,
                $sformatf("reset held %0d clocks after the last trial", release_clock - last_trial_end));
    expect_true(RUN_AT_SEARCH_END, int_rst === 1'b0, "ramp did not start with cal_busy low");
    expect_true(RUN_AT_SEARCH_END, cmp_en === 1'b0, "comparator still powered");
    expect_true(HG_RESET_AFTER_CHECK, release_clock - last_trial_end == HG_RESET_CLOCKS,
                $sformatf("reset held %0d clocks after the check trial, expected %0d", release_clock - last_trial_end,
                          HG_RESET_CLOCKS));
    start_level = analog.start_level[15] + analog.ota_offset;
    expect_true(HG_RESET_AFTER_CHECK, magnitude(analog.release_level - start_level) < 1.0e-6,
                $sformatf("ramp released from %.4f V, expected %.4f V", analog.release_level, start_level));
    check_search(CODE_RC_LOW, 4'd15, 1'b1);
    ramp_run = 1'b0;
    note[HG_RESET_AFTER_CHECK] = $sformatf("reset held %0d clocks after the check trial",
                                           release_clock - last_trial_end);
    report(CODE_RC_LOW);
    report(RUN_AT_SEARCH_END);
    report(HG_RESET_AFTER_CHECK);
  endtask

  // Released with ramp_run high, as in normal use
  task automatic run_rc_high();
    set_rc(RC_HIGH);
    search_case(CODE_RC_HIGH, 4'd8, 1'b1, 1'b1);
    check_search(RELEASE_WITH_RAMP_RUN, 4'd8, 1'b1);
    #1;
    expect_true(RELEASE_WITH_RAMP_RUN, int_rst === 1'b0, "ramp did not start after the search");
    note[RELEASE_WITH_RAMP_RUN] = "";
    ramp_run = 1'b0;
    report(CODE_RC_HIGH);
    report(RELEASE_WITH_RAMP_RUN);
  endtask

  task automatic run_final_tie();
    set_rc(RC_TIE);
    search_case(FINAL_TIE, 4'd15, 1'b0, 1'b1);
    expect_true(FINAL_TIE, search_kept < 63 && distance(predicted_count[search_kept]) ==
                distance(predicted_count[search_kept + 1]), "the table gives no tie between k and k + 1");
    note[FINAL_TIE] = $sformatf("%s, k %0d reads %0d, k + 1 reads %0d", note[FINAL_TIE], search_kept,
                                predicted_count[search_kept], predicted_count[search_kept + 1]);
    report(FINAL_TIE);
  endtask

  // A kept count at the edge of the window, at the end of the code range
  task automatic run_count_edge(input int which, input real rc, input int code, input int count);
    set_rc(rc);
    search_case(which, 4'd15, 1'b0, 1'b0);
    expect_true(which, best_code == code && predicted_count[code] == count,
                $sformatf("the table reads %0d at code %0d, not %0d at code %0d", predicted_count[best_code],
                          best_code, count, code));
    expect_true(which, cal_fail === (count < COUNT_LOW || count > COUNT_HIGH), "wrong cal_fail at the edge");
    report(which);
  endtask

  task automatic run_out_of_range();
    set_rc(RC_FAST);
    search_case(OUT_OF_RANGE, 4'd15, 1'b0, 1'b0);
    expect_true(OUT_OF_RANGE, trim_code == 63 && cal_fail === 1'b1, "code 63 with cal_fail expected");
    report(OUT_OF_RANGE);
  endtask

  // Every window count lies beyond the counter's range
  task automatic run_slow();
    int longest;
    set_rc(RC_SLOW);
    search_case(SLOW, 4'd15, 1'b0, 1'b0);
    longest = 0;
    for (int i = 0; i < trials && i < MAX_TRIALS; i++)
      if (trial_closed[i] && trial_window[i] > longest)
        longest = trial_window[i];
    expect_true(SLOW, longest > COUNT_MAX, $sformatf("no window beyond the counter range (longest %0d)", longest));
    expect_true(SLOW, trim_code == 0 && cal_fail === 1'b1, "code 0 with cal_fail expected");
    report(SLOW);
  endtask

  task automatic run_stuck_ramp();
    stall_ramp();
    search_case(STUCK_RAMP, 4'd15, 1'b0, 1'b0);
    for (int i = 0; i < trials && i < MAX_TRIALS; i++)
      expect_true(STUCK_RAMP, trial_length[i] == TIMEOUT_CLOCKS,
                  $sformatf("trial %0d ran %0d clocks", i, trial_length[i]));
    expect_true(STUCK_RAMP, trim_code == 0 && cal_fail === 1'b1 && cal_count == COUNT_MAX,
                "code 0, count 1023 and cal_fail expected");
    report(STUCK_RAMP);
  endtask

  task automatic run_chatter();
    set_rc(1.0);
    prepare(4'd15);
    reset_dut(1'b0, 1'b0, 6'd0, 4'd15);
    chatter = 1'b1;
    chatter_bursts = 0;
    chatter_lows = 0;
    wait_search_end(CHATTER);
    check_search(CHATTER, 4'd15, 1'b1);
    expect_true(CHATTER, chatter_bursts == trials && chatter_lows == trials,
                $sformatf("%0d bursts and %0d low samples in %0d trials", chatter_bursts, chatter_lows, trials));
    chatter = 1'b0;
    report(CHATTER);
  endtask

  // start_code written inside the first window, then taken only when a ramp ends
  task automatic run_start_code_in_window();
    set_rc(1.0);
    prepare(4'd0);
    reset_dut(1'b0, 1'b0, 6'd0, 4'd0);
    @(posedge win_sel);
    repeat (100) @(negedge clk);
    start_code = 4'd4;
    wait_search_end(START_CODE_IN_WINDOW);
    check_search(START_CODE_IN_WINDOW, 4'd0, 1'b1);
    note[START_CODE_IN_WINDOW] = "";
    repeat (2) @(negedge clk);
    expect_true(START_CODE_IN_WINDOW, start_sel == 0, "start code taken outside the reset after a ramp");

    short_ramp();
    expect_true(START_CODE_IN_WINDOW, start_sel == 4, "new start code not taken after the search");

    // A write during a ramp waits for the ramp to end
    ramp_run = 1'b1;
    repeat (5) @(negedge clk);
    start_code = 4'd9;
    repeat (50) @(negedge clk);
    expect_true(START_CODE_IN_WINDOW, start_sel == 4, "start code taken during a ramp");
    ramp_run = 1'b0;
    repeat (3) @(negedge clk);
    expect_true(START_CODE_IN_WINDOW, start_sel == 9, "start code not taken between ramps");
    report(START_CODE_IN_WINDOW);
  endtask

  task automatic run_trim_force();
    logic cmp_seen;
    set_rc(1.0);
    reset_dut(1'b0, 1'b1, 6'd45, 4'd0);
    cmp_seen = 1'b0;
    fork
      wait_search_end(TRIM_FORCE);
      while (cal_busy !== 1'b0) begin
        @(negedge clk);
        if (cmp_en === 1'b1)
          cmp_seen = 1'b1;
      end
    join
    expect_true(TRIM_FORCE, trials == 0, $sformatf("%0d trials ran", trials));
    expect_true(TRIM_FORCE, !cmp_seen, "comparator powered");
    expect_true(TRIM_FORCE, trim_code == 45, $sformatf("code %0d, expected 45", trim_code));
    expect_true(TRIM_FORCE, cal_done === 1'b1 && cal_fail === 1'b0, "wrong flags");
    trim_in = 6'd12;
    repeat (2) @(negedge clk);
    expect_true(TRIM_FORCE, trim_code == 45, "trim_in taken outside the reset after a ramp");
    short_ramp();
    expect_true(TRIM_FORCE, trim_code == 12, "trim_code does not follow trim_in");

    // A change during a ramp waits for the ramp to end
    ramp_run = 1'b1;
    repeat (5) @(negedge clk);
    trim_in = 6'd50;
    repeat (20) @(negedge clk);
    expect_true(TRIM_FORCE, trim_code == 12, "trim_in taken during a ramp");
    ramp_run = 1'b0;
    repeat (3) @(negedge clk);
    expect_true(TRIM_FORCE, trim_code == 50, "trim_in not taken between ramps");
    expect_true(TRIM_FORCE, x_bits == 0, $sformatf("%0d unknown output bits on clock edges", x_bits));
    report(TRIM_FORCE);
  endtask

  // Codes written one clock before a release wait for the reset after that ramp
  task automatic run_code_before_release();
    real start_level;
    set_rc(1.0);
    reset_dut(1'b0, 1'b1, 6'd45, 4'd0);
    wait_search_end(CODE_BEFORE_RELEASE);
    repeat (40) @(negedge clk);

    start_code = 4'd11;
    trim_in = 6'd20;
    @(negedge clk);
    ramp_run = 1'b1;
    #1;
    start_level = analog.start_level[0] + analog.ota_offset;
    expect_true(CODE_BEFORE_RELEASE, magnitude(analog.v - start_level) < 1.0e-4,
                $sformatf("ramp released from %.4f V, expected %.4f V", analog.v, start_level));
    repeat (100) begin
      expect_true(CODE_BEFORE_RELEASE, start_sel === 4'd0,
                  $sformatf("start_sel %0d during the ramp, expected 0", start_sel));
      expect_true(CODE_BEFORE_RELEASE, trim_code === 6'd45,
                  $sformatf("trim_code %0d during the ramp, expected 45", trim_code));
      @(negedge clk);
    end
    expect_true(CODE_BEFORE_RELEASE, int_rst === 1'b0, "ramp not running");

    ramp_run = 1'b0;
    @(negedge clk);
    expect_true(CODE_BEFORE_RELEASE, start_sel === 4'd11,
                $sformatf("start_sel %0d after the ramp, expected 11", start_sel));
    expect_true(CODE_BEFORE_RELEASE, trim_code === 6'd20,
                $sformatf("trim_code %0d after the ramp, expected 20", trim_code));

    // Held through the reset and the next ramp, which starts from the new level
    repeat (40) @(negedge clk);
    ramp_run = 1'b1;
    #1;
    start_level = analog.start_level[11] + analog.ota_offset;
    expect_true(CODE_BEFORE_RELEASE, magnitude(analog.v - start_level) < 1.0e-4,
                $sformatf("next ramp released from %.4f V, expected %.4f V", analog.v, start_level));
    repeat (20) @(negedge clk);
    expect_true(CODE_BEFORE_RELEASE, start_sel === 4'd11 && trim_code === 6'd20, "codes moved after they were taken");
    ramp_run = 1'b0;
    expect_true(CODE_BEFORE_RELEASE, x_bits == 0, $sformatf("%0d unknown output bits on clock edges", x_bits));
    report(CODE_BEFORE_RELEASE);
  endtask

  // g 2% high shortens ramp_hg's window by 2%, which only the check trial can see
  task automatic run_hg_gain_off();
    set_rc(1.0);
    analog.gain_hg = GAIN_OFF;
    search_case(HG_GAIN_OFF, 4'd15, 1'b0, 1'b1);
    expect_true(HG_GAIN_OFF, count_fails(check_count) && cal_fail_hg === 1'b1,
                $sformatf("check count %0d with cal_fail_hg %b", cal_count_hg, cal_fail_hg));
    expect_true(HG_GAIN_OFF, cal_fail === 1'b0, "cal_fail high");
    note[HG_GAIN_OFF] = $sformatf("g %.3f, cal_count_hg %0d, cal_fail_hg %b, cal_count %0d", analog.gain_hg,
                                  cal_count_hg, cal_fail_hg, cal_count);
    report(HG_GAIN_OFF);
  endtask

  // hg_en low from power-up: no check trial, and the search ends as it did without ramp_hg
  task automatic run_hg_off();
    set_rc(1.0);
    hg_en = 1'b0;
    search_case(HG_OFF, 4'd15, 1'b0, 1'b1);
    expect_true(HG_OFF, trials == 8, $sformatf("%0d trials, expected 8", trials));
    expect_true(HG_OFF, hg_on_moves == 0 && !hg_selected, "hg_on, cmp_sel or win_hg went high");
    expect_true(HG_OFF, !ramp_hg_seen, "ramp_hg left 0 V");
    short_ramp();
    expect_true(HG_OFF, hg_on === 1'b0 && !ramp_hg_seen, "ramp_hg on after a ramp with hg_en low");
    report(HG_OFF);
  endtask

  // hg_en moves between ramps and during a ramp, and is taken on the first clock after ramp_run falls
  task automatic run_hg_between_ramps();
    int fall_clock;
    set_rc(1.0);
    prepare(4'd15);
    reset_dut(1'b0, 1'b0, 6'd0, 4'd15);
    wait_search_end(HG_BETWEEN_RAMPS);
    check_search(HG_BETWEEN_RAMPS, 4'd15, 1'b1);
    note[HG_BETWEEN_RAMPS] = "";

    // Lowered between ramps
    hg_en = 1'b0;
    repeat (20) @(negedge clk);
    expect_true(HG_BETWEEN_RAMPS, hg_on === 1'b1, "hg_en taken outside the reset after a ramp");
    ramp_run = 1'b1;
    repeat (30) @(negedge clk);
    expect_true(HG_BETWEEN_RAMPS, hg_on === 1'b1 && ramp_hg > 0.0, "ramp_hg not running during the ramp");
    hg_on_moves = 0;
    fall_clock = clock_index;
    ramp_run = 1'b0;
    @(posedge clk);
    #1;
    expect_true(HG_BETWEEN_RAMPS, hg_on === 1'b0 && hg_on_moves == 1 && hg_on_clock == fall_clock + 1,
                $sformatf("hg_on %b after the first clock of the reset, %0d moves", hg_on, hg_on_moves));
    #(2 * analog.STEP_NS);
    expect_true(HG_BETWEEN_RAMPS, ramp_hg == 0.0, $sformatf("ramp_hg %.4f V with hg_on low", ramp_hg));

    // Raised during a ramp
    repeat (40) @(negedge clk);
    ramp_run = 1'b1;
    repeat (5) @(negedge clk);
    hg_en = 1'b1;
    repeat (30) @(negedge clk);
    expect_true(HG_BETWEEN_RAMPS, hg_on === 1'b0 && ramp_hg == 0.0, "hg_en taken during a ramp");
    hg_on_moves = 0;
    fall_clock = clock_index;
    ramp_run = 1'b0;
    @(posedge clk);
    #1;
    expect_true(HG_BETWEEN_RAMPS, hg_on === 1'b1 && hg_on_moves == 1 && hg_on_clock == fall_clock + 1,
                $sformatf("hg_on %b after the first clock of the reset, %0d moves", hg_on, hg_on_moves));
    repeat (3) @(negedge clk);
    expect_true(HG_BETWEEN_RAMPS, x_bits == 0, $sformatf("%0d unknown output bits on clock edges", x_bits));
    report(HG_BETWEEN_RAMPS);
  endtask

  // hg_en moved inside a search changes nothing until a ramp ends; a new search clears the last check count
  task automatic run_hg_during_search();
    set_rc(1.0);
    prepare(4'd15);
    reset_dut(1'b0, 1'b0, 6'd0, 4'd15);
    @(posedge win_sel);
    repeat (100) @(negedge clk);
    hg_en = 1'b0;
    wait_search_end(HG_DURING_SEARCH);
    check_search(HG_DURING_SEARCH, 4'd15, 1'b1);
    expect_true(HG_DURING_SEARCH, hg_on_moves == 1, $sformatf("hg_on moved %0d times in the search", hg_on_moves));
    short_ramp();
    expect_true(HG_DURING_SEARCH, hg_on === 1'b0, "hg_en low not taken after a ramp");

    // Started with hg_en low, raised inside the search
    prepare(4'd15);
    request_search();
    repeat (2) @(negedge clk);
    expect_true(HG_DURING_SEARCH, cal_busy === 1'b1 && cal_count_hg == 0 && cal_fail_hg === 1'b0,
                $sformatf("cal_count_hg %0d at the start of a search", cal_count_hg));
    @(posedge win_sel);
    repeat (100) @(negedge clk);
    hg_en = 1'b1;
    wait_search_end(HG_DURING_SEARCH);
    check_search(HG_DURING_SEARCH, 4'd15, 1'b1);
    expect_true(HG_DURING_SEARCH, hg_on_moves == 0 && !hg_selected, "hg_en taken inside the search");
    report(HG_DURING_SEARCH);
  endtask

  // A forced load takes hg_en, runs no check trial and clears the last check count. hg_on is low before
  // the load, so that the load must take hg_en itself.
  task automatic run_hg_trim_force();
    set_rc(1.0);
    search_case(HG_TRIM_FORCE, 4'd15, 1'b0, 1'b1);
    expect_true(HG_TRIM_FORCE, cal_count_hg != 0, "no check count before the forced load");
    hg_en = 1'b0;
    short_ramp();
    expect_true(HG_TRIM_FORCE, hg_on === 1'b0 && cal_count_hg != 0, "hg_en low not taken after a ramp");
    hg_en = 1'b1;
    trim_force = 1'b1;
    trim_in = 6'd45;
    request_search();
    wait_search_end(HG_TRIM_FORCE);
    expect_true(HG_TRIM_FORCE, trials == 0, $sformatf("%0d trials ran", trials));
    expect_true(HG_TRIM_FORCE, !hg_selected, "cmp_sel or win_hg went high");
    expect_true(HG_TRIM_FORCE, trim_code == 45 && cal_done === 1'b1, "forced code not loaded");
    expect_true(HG_TRIM_FORCE, cal_count_hg == 0 && cal_fail_hg === 1'b0,
                $sformatf("cal_count_hg %0d and cal_fail_hg %b after the forced load", cal_count_hg, cal_fail_hg));
    expect_true(HG_TRIM_FORCE, hg_on === 1'b1, "hg_on low with hg_en high");
    expect_true(HG_TRIM_FORCE, x_bits == 0, $sformatf("%0d unknown output bits on clock edges", x_bits));
    note[HG_TRIM_FORCE] = "";
    report(HG_TRIM_FORCE);
    report(COMPARATOR_OFF);
  endtask

  // Each run has a clock limit, so a hung run fails its cases and the rest still run.
  task automatic run(input int which);
    fork
      begin
        case (which)
          0:  run_reset_values();
          1:  run_typical_and_cal_req();
          2:  run_rc_low();
          3:  run_rc_high();
          4:  run_final_tie();
          5:  run_out_of_range();
          6:  run_slow();
          7:  run_stuck_ramp();
          8:  run_chatter();
          9:  run_start_code_in_window();
          10: run_trim_force();
          11: run_code_before_release();
          12: run_count_edge(CAL_FAIL_519, RC_COUNT_519, 0, 519);
          13: run_count_edge(CAL_FAIL_520, RC_COUNT_520, 0, 520);
          14: run_count_edge(CAL_FAIL_505, RC_COUNT_505, 63, 505);
          15: run_count_edge(CAL_FAIL_504, RC_COUNT_504, 63, 504);
          16: run_hg_gain_off();
          17: run_hg_off();
          18: run_hg_between_ramps();
          19: run_hg_during_search();
          20: run_hg_trim_force();
          default: ;
        endcase
      end
      begin
        repeat (RUN_LIMIT) @(posedge clk);
      end
    join_any
    disable fork;
    chatter = 1'b0;
    chatter_active = 1'b0;
    hg_en = 1'b1;
    analog.gain_hg = typical_gain;
    for (int i = 0; i < CASES; i++)
      if (case_run[i] == which && !reported[i]) begin
        expect_true(i, 1'b0, $sformatf("no end within %0d clocks", RUN_LIMIT));
        report(i);
      end
  endtask

  initial begin
    load_tables();
    for (int which = 0; which < RUNS; which++)
      run(which);
    $display("cases = %0d", CASES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
