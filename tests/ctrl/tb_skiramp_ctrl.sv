// Self-checking testbench for skiramp_ctrl around a real-valued ramp and comparator.
`timescale 1ns/1ps

module tb_skiramp_ctrl;

  // CLOCK AND DUT
  localparam real PERIOD = 50.0;
  localparam int  SEARCH_LIMIT = 40000;   // clocks, above eight timed-out trials
  localparam int  CASE_LIMIT = 60000;     // clocks, a case that runs longer has hung

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic       rst_n;                  // unknown until the first case drives it low
  logic       ramp_run = 1'b0;
  logic [3:0] start_code = '0;
  logic       cal_req = 1'b0;
  logic       trim_force = 1'b0;
  logic [5:0] trim_in = '0;
  logic       cmp_out;
  logic       cal_busy, cal_done, cal_fail, int_rst, win_sel, cmp_en;
  logic [5:0] trim_code;
  logic [3:0] start_sel;
  logic [9:0] cal_count;

  skiramp_ctrl dut (.*);

  // RAMP MODEL
  // rc_factor is the RC product over its nominal value, so 0.8 gives a fast ramp that needs a larger code.
  real rc_factor = 1.0;
  real ramp_out = 0.32;
  real ramp_start;

  function automatic real slope_per_clock(input logic [5:0] code);
    return 1.0e-3 * 125.5 / (94.0 + code) / rc_factor;
  endfunction

  function automatic real start_level(input logic [3:0] code);
    return 0.320 + 0.008 * code;
  endfunction

  // Expected window count at a code
  function automatic real model_count(input logic [5:0] code);
    return 0.512 / slope_per_clock(code);
  endfunction

  always @(negedge int_rst) ramp_start = $realtime;

  // COMPARATOR MODEL
  real  hysteresis = 0.004;
  logic cmp_state = 1'b0;
  logic cmp_delayed = 1'b0;
  logic stuck_low = 1'b0;
  logic chatter = 1'b0;
  logic chatter_active = 1'b0;
  logic chatter_value = 1'b0;

  // Steps on a 5 ns grid offset by 1 ns, so the model never moves on a clock edge
  initial begin
    #1;
    forever begin
      real reference;
      if (int_rst === 1'b0)
        ramp_out = start_level(start_sel) + slope_per_clock(trim_code) * ($realtime - ramp_start) / PERIOD;
      else
        ramp_out = start_level(start_sel);
      reference = win_sel ? 1.024 : 0.512;
      if (cmp_en !== 1'b1)
        cmp_state = 1'b0;
      else if (ramp_out > reference + hysteresis / 2)
        cmp_state = 1'b1;
      else if (ramp_out < reference - hysteresis / 2)
        cmp_state = 1'b0;
      cmp_delayed <= #100 cmp_state;
      #5;
    end
  end

  // 1-0-1 after the first crossing of every trial
  always @(posedge cmp_delayed) begin
    if (chatter && !win_sel) begin
      chatter_active = 1'b1;
      chatter_value  = 1'b1;
      #100 chatter_value = 1'b0;
      #50  chatter_value = 1'b1;
      #100 chatter_active = 1'b0;
    end
  end

  assign cmp_out = stuck_low ? 1'b0 : (chatter_active ? chatter_value : cmp_delayed);

  // TRIAL LOG
  // Window clocks are counted from win_sel, so the log sees a count the counter would saturate.
  localparam int MAX_TRIALS = 16;
  int   trials;
  int   trial_code   [MAX_TRIALS];
  int   trial_window [MAX_TRIALS];
  int   trial_length [MAX_TRIALS];
  logic start_sel_moved;
  int   last_trial_end;             // clock index of the last int_rst rise in a search
  int   clock_index = 0;

  always @(posedge clk) begin
    clock_index++;
    if (rst_n && cal_busy && trials > 0 && trials <= MAX_TRIALS) begin
      if (win_sel === 1'b1)
        trial_window[trials - 1]++;
      if (int_rst === 1'b0)
        trial_length[trials - 1]++;
    end
  end

  always @(negedge int_rst) begin
    if (rst_n && cal_busy) begin
      if (trials < MAX_TRIALS) begin
        trial_code[trials]   = trim_code;
        trial_window[trials] = 0;
        trial_length[trials] = 0;
      end
      trials++;
    end
  end

  always @(posedge int_rst) if (rst_n && cal_busy) last_trial_end = clock_index;

  always @(start_sel) if (rst_n && cal_busy && clock_index > 0) start_sel_moved = 1'b1;

  // UNKNOWN OUTPUTS
  logic check_x = 1'b0;
  int   x_outputs = 0;
  int   x_in_case;

  function automatic int unknown_bits();
    logic [25:0] outputs;
    int n;
    outputs = {cal_busy, cal_done, cal_fail, trim_code, start_sel, int_rst, win_sel, cmp_en, cal_count};
    n = 0;
    for (int i = 0; i < 26; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        n++;
    return n;
  endfunction

  always @(posedge clk) begin
    if (check_x) begin
      int n;
      n = unknown_bits();
      x_outputs += n;
      x_in_case += n;
    end
  end

  // BOOKKEEPING
  int    passed = 0;
  int    failed = 0;
  string reason;

  task automatic report(input string name);
    if (reason == "") begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, reason);
    end
  endtask

  task automatic expect_true(input logic condition, input string message);
    if (condition !== 1'b1 && reason == "")
      reason = message;
  endtask

  // Reset with the given inputs, release away from a clock edge
  task automatic reset_dut(input logic run_high, input logic force_code, input logic [5:0] forced);
    check_x = 1'b0;
    rst_n = 1'b0;
    ramp_run = run_high;
    trim_force = force_code;
    trim_in = forced;
    cal_req = 1'b0;
    start_code = '0;
    stuck_low = 1'b0;
    chatter = 1'b0;
    rc_factor = 1.0;
    repeat (3) @(negedge clk);
    trials = 0;
    start_sel_moved = 1'b0;
    last_trial_end = 0;
    x_in_case = 0;
    #5 rst_n = 1'b1;
    check_x = 1'b1;
  endtask

  task automatic wait_search_end(output logic ended);
    int n;
    ended = 1'b0;
    for (n = 0; n < SEARCH_LIMIT && !ended; n++) begin
      @(negedge clk);
      if (cal_busy === 1'b0)
        ended = 1'b1;
    end
  endtask

  // A 5-clock ramp and 3 clocks of the reset after it, in which the codes are taken
  task automatic short_ramp();
    ramp_run = 1'b1;
    repeat (5) @(negedge clk);
    ramp_run = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  // Every recorded decision follows from its count, and the final choice and flag match
  task automatic check_search();
    int kept;
    int bits;
    int final_window;
    kept = 0;
    bits = trials > 6 ? 6 : trials;
    for (int i = 0; i < bits; i++) begin
      int bit_value;
      bit_value = 1 << (5 - i);
      expect_true(trial_code[i] == (kept | bit_value), $sformatf("trial %0d ran code %0d, expected %0d",
                  i, trial_code[i], kept | bit_value));
      if (trial_window[i] <= 512 && trial_length[i] < 2048)
        kept |= bit_value;
    end
    expect_true(trials == (kept == 63 ? 7 : 8), $sformatf("%0d trials for kept code %0d", trials, kept));
    if (trials < 7)
      return;
    expect_true(trial_code[6] == kept, $sformatf("first final trial at %0d, expected %0d", trial_code[6], kept));
    if (kept == 63) begin
      final_window = trial_length[6] >= 2048 ? 1023 : trial_window[6];
      expect_true(trim_code == 63, "code 63 not kept");
    end else begin
      int low_window, high_window;
      low_window  = trial_length[6] >= 2048 ? 1023 : (trial_window[6] > 1023 ? 1023 : trial_window[6]);
      high_window = trial_length[7] >= 2048 ? 1023 : (trial_window[7] > 1023 ? 1023 : trial_window[7]);
      expect_true(trial_code[7] == kept + 1, "second final trial not at k + 1");
      if ((high_window > 512 ? high_window - 512 : 512 - high_window) <
          (low_window > 512 ? low_window - 512 : 512 - low_window)) begin
        expect_true(trim_code == kept + 1, $sformatf("kept %0d, expected %0d", trim_code, kept + 1));
        final_window = high_window;
      end else begin
        expect_true(trim_code == kept, $sformatf("kept %0d, expected %0d", trim_code, kept));
        final_window = low_window;
      end
    end
    expect_true(cal_fail == (final_window < 505 || final_window > 519),
                $sformatf("cal_fail %b with kept count %0d", cal_fail, final_window));
    expect_true(cal_count == final_window, $sformatf("cal_count %0d, kept count %0d", cal_count, final_window));
  endtask

  // Code nearest nominal slope from the model, within one count of quantisation
  task automatic check_optimal();
    real best, mine;
    best = 1.0e9;
    for (int code = 0; code < 64; code++)
      if ((model_count(code) - 512.0) ** 2 < best)
        best = (model_count(code) - 512.0) ** 2;
    mine = model_count(trim_code) - 512.0;
    expect_true(mine * mine <= (best ** 0.5 + 1.0) ** 2,
                $sformatf("code %0d gives %.1f counts, best is %.1f", trim_code, model_count(trim_code), 512.0 + best ** 0.5));
  endtask

  // CASES
  int nominal_code;

  task automatic case_reset();
    reason = "";
    #1 rst_n = 1'b0;
    #1;
    expect_true(unknown_bits() == 0, "unknown output while rst_n is low");
    expect_true(cal_busy === 1 && cal_done === 0 && cal_fail === 0 && trim_code === 32 && start_sel === 0 &&
                int_rst === 1 && win_sel === 0 && cmp_en === 0 && cal_count === 0, "wrong reset value");
    reset_dut(1'b0, 1'b0, 6'd0);
    repeat (2) @(negedge clk);
    expect_true(unknown_bits() == 0, "unknown output after release");
    repeat (100) @(negedge clk);
    expect_true(unknown_bits() == 0, "unknown output while settling");
    @(negedge win_sel);
    expect_true(unknown_bits() == 0, "unknown output after a trial");
    repeat (600) @(negedge clk);
    expect_true(unknown_bits() == 0, "unknown output during a trial");
    begin
      logic ended;
      wait_search_end(ended);
      expect_true(ended, "search did not end");
    end
    repeat (5) @(negedge clk);
    expect_true(unknown_bits() == 0, "unknown output after the search");
    expect_true(x_in_case == 0, $sformatf("%0d unknown output bits seen on clock edges", x_in_case));
    report("reset");
  endtask

  task automatic case_nominal();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    wait_search_end(ended);
    expect_true(ended, "search did not end");
    expect_true(cal_done === 1'b1, "cal_done low");
    expect_true(cal_fail === 1'b0, "cal_fail set");
    check_search();
    check_optimal();
    nominal_code = trim_code;
    report("nominal");
  endtask

  task automatic case_start_code_in_window();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    @(posedge win_sel);
    repeat (100) @(negedge clk);
    start_code = 4'd4;
    wait_search_end(ended);
    expect_true(ended, "search did not end");
    expect_true(!start_sel_moved, "start_sel moved during the search");
    expect_true(trim_code == nominal_code, $sformatf("code %0d, undisturbed %0d", trim_code, nominal_code));
    check_search();
    repeat (2) @(negedge clk);
    expect_true(start_sel == 0, "start code taken outside the reset after a ramp");

    // The new code is taken when the first ramp after the search ends
    short_ramp();
    expect_true(start_sel == 4, "new start code not taken after the search");

    // A write during a ramp waits for the ramp to end
    ramp_run = 1'b1;
    repeat (5) @(negedge clk);
    start_code = 4'd9;
    repeat (50) @(negedge clk);
    expect_true(start_sel == 4, "start code taken during a ramp");
    ramp_run = 1'b0;
    repeat (3) @(negedge clk);
    expect_true(start_sel == 9, "start code not taken between ramps");
    report("start_code_in_window");
  endtask

  task automatic case_chatter();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    chatter = 1'b1;
    wait_search_end(ended);
    expect_true(ended, "search did not end");
    for (int i = 0; i < trials && i < MAX_TRIALS; i++)
      expect_true(trial_window[i] > 400, $sformatf("trial %0d cut short at %0d", i, trial_window[i]));
    expect_true(trim_code == nominal_code, $sformatf("code %0d, undisturbed %0d", trim_code, nominal_code));
    expect_true(cal_done === 1'b1 && cal_fail === 1'b0, "wrong flags");
    check_search();
    report("chatter");
  endtask

  // Ramp between codes so that k + 1 lies nearer the target than k
  task automatic case_upper_final();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    rc_factor = 0.939;
    wait_search_end(ended);
    expect_true(ended, "search did not end");
    expect_true(trials == 8 && trim_code == trial_code[7], $sformatf("code %0d, k + 1 was %0d", trim_code,
                trial_code[7]));
    expect_true(cal_done === 1'b1 && cal_fail === 1'b0, "wrong flags");
    check_search();
    check_optimal();
    report("upper_final");
  endtask

  task automatic case_out_of_range();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    rc_factor = 0.6;
    wait_search_end(ended);
    expect_true(ended, "search did not end");
    expect_true(trim_code == 63, $sformatf("code %0d, expected 63", trim_code));
    expect_true(cal_done === 1'b1 && cal_fail === 1'b1, "cal_fail not set");
    check_search();
    report("out_of_range");
  endtask

  task automatic case_slow();
    logic ended;
    int longest;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    rc_factor = 2.5;
    wait_search_end(ended);
    expect_true(ended, "search did not end");
    longest = 0;
    for (int i = 0; i < trials && i < MAX_TRIALS; i++)
      if (trial_window[i] > longest)
        longest = trial_window[i];
    expect_true(longest > 1023, $sformatf("no window beyond the counter range (longest %0d)", longest));
    expect_true(trim_code == 0, $sformatf("code %0d, expected 0", trim_code));
    expect_true(cal_done === 1'b1 && cal_fail === 1'b1, "cal_fail not set");
    check_search();
    report("slow");
  endtask

  task automatic case_timeout();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    stuck_low = 1'b1;
    wait_search_end(ended);
    expect_true(ended, "cal_busy did not fall");
    expect_true(trials == 8, $sformatf("%0d trials", trials));
    for (int i = 0; i < trials && i < MAX_TRIALS; i++)
      expect_true(trial_length[i] == 2048, $sformatf("trial %0d ran %0d clocks", i, trial_length[i]));
    expect_true(trim_code == 0, $sformatf("code %0d, expected 0", trim_code));
    expect_true(cal_done === 1'b1 && cal_fail === 1'b1, "cal_fail not set");
    check_search();
    report("timeout");
  endtask

  task automatic case_cal_req();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    wait_search_end(ended);
    expect_true(ended, "first search did not end");

    // One ramp, with a request inside it that must be ignored
    ramp_run = 1'b1;
    repeat (20) @(negedge clk);
    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    repeat (200) @(negedge clk);
    expect_true(cal_busy === 1'b0, "request taken during a ramp");
    ramp_run = 1'b0;
    repeat (5) @(negedge clk);
    expect_true(cal_busy === 1'b0, "request during the ramp started a search afterwards");

    cal_req = 1'b1;
    @(negedge clk);
    cal_req = 1'b0;
    repeat (2) @(negedge clk);
    expect_true(cal_busy === 1'b1, "cal_req between ramps did not start a search");
    expect_true(cal_done === 1'b0, "cal_done not cleared");
    trials = 0;
    wait_search_end(ended);
    expect_true(ended, "second search did not end");
    expect_true(cal_done === 1'b1 && trim_code == nominal_code, "second search gave a different result");
    check_search();
    report("cal_req");
  endtask

  task automatic case_trim_force();
    logic ended;
    logic cmp_seen;
    reason = "";
    reset_dut(1'b0, 1'b1, 6'd45);
    cmp_seen = 1'b0;
    fork
      wait_search_end(ended);
      while (cal_busy !== 1'b0) begin
        @(negedge clk);
        if (cmp_en === 1'b1)
          cmp_seen = 1'b1;
      end
    join
    expect_true(ended, "forced load did not end");
    expect_true(trials == 0, $sformatf("%0d trials ran", trials));
    expect_true(!cmp_seen, "comparator powered");
    expect_true(trim_code == 45, $sformatf("code %0d, expected 45", trim_code));
    expect_true(cal_done === 1'b1 && cal_fail === 1'b0, "wrong flags");
    trim_in = 6'd12;
    repeat (2) @(negedge clk);
    expect_true(trim_code == 45, "trim_in taken outside the reset after a ramp");
    short_ramp();
    expect_true(trim_code == 12, "trim_code does not follow trim_in");
    report("trim_force");
  endtask

  task automatic case_release_with_ramp_run();
    logic ended;
    reason = "";
    reset_dut(1'b1, 1'b0, 6'd0);
    wait_search_end(ended);
    expect_true(ended, "search did not end");
    expect_true(trials == 8 || trials == 7, $sformatf("%0d trials", trials));
    expect_true(cal_done === 1'b1 && trim_code == nominal_code, "wrong result");
    check_search();
    #1;
    expect_true(int_rst === 1'b0, "ramp did not start after the search");
    report("release_with_ramp_run");
  endtask

  task automatic case_run_at_search_end();
    logic ended;
    int   busy_end;
    reason = "";
    reset_dut(1'b0, 1'b0, 6'd0);
    @(negedge win_sel);
    ramp_run = 1'b1;
    wait (cal_done === 1'b1);
    while (cal_busy !== 1'b0) begin
      @(posedge clk);
      #1;
      if (cal_busy === 1'b1)
        expect_true(int_rst === 1'b1, "int_rst fell before cal_busy");
    end
    busy_end = clock_index;
    expect_true(busy_end - last_trial_end >= 40, $sformatf("reset held %0d clocks after the last trial",
                busy_end - last_trial_end));
    expect_true(int_rst === 1'b0, "ramp did not start with cal_busy low");
    expect_true(cmp_en === 1'b0, "comparator still powered");
    report("run_at_search_end");
  endtask

  // Codes written one clock before a release wait for the reset after that ramp
  task automatic case_code_before_release();
    logic ended;
    reason = "";
    reset_dut(1'b0, 1'b1, 6'd45);
    wait_search_end(ended);
    expect_true(ended, "forced load did not end");
    repeat (40) @(negedge clk);

    start_code = 4'd11;
    trim_in = 6'd20;
    @(negedge clk);
    ramp_run = 1'b1;
    repeat (100) begin
      expect_true(start_sel === 4'd0, $sformatf("start_sel %0d during the ramp, expected 0", start_sel));
      expect_true(trim_code === 6'd45, $sformatf("trim_code %0d during the ramp, expected 45", trim_code));
      @(negedge clk);
    end
    expect_true(int_rst === 1'b0, "ramp not running");

    ramp_run = 1'b0;
    @(negedge clk);
    expect_true(start_sel === 4'd11, $sformatf("start_sel %0d after the ramp, expected 11", start_sel));
    expect_true(trim_code === 6'd20, $sformatf("trim_code %0d after the ramp, expected 20", trim_code));

    // Held through the reset and the next ramp
    repeat (40) @(negedge clk);
    ramp_run = 1'b1;
    repeat (20) @(negedge clk);
    expect_true(start_sel === 4'd11 && trim_code === 6'd20, "codes moved after they were taken");
    ramp_run = 1'b0;
    report("code_before_release");
  endtask

  // RUN
  // Each case runs against a clock limit, so a hung case fails and the rest still run.
  localparam int CASES = 13;
  string case_names [CASES] = '{"reset", "nominal", "start_code_in_window", "chatter", "upper_final",
                                "out_of_range", "slow", "timeout", "cal_req", "trim_force",
                                "release_with_ramp_run", "run_at_search_end", "code_before_release"};

  task automatic run_case(input int which);
    fork
      begin
        case (which)
          0:  case_reset();
          1:  case_nominal();
          2:  case_start_code_in_window();
          3:  case_chatter();
          4:  case_upper_final();
          5:  case_out_of_range();
          6:  case_slow();
          7:  case_timeout();
          8:  case_cal_req();
          9:  case_trim_force();
          10: case_release_with_ramp_run();
          11: case_run_at_search_end();
          12: case_code_before_release();
          default: ;
        endcase
      end
      begin
        repeat (CASE_LIMIT) @(posedge clk);
        reason = "no end within the clock limit";
        report(case_names[which]);
      end
    join_any
    disable fork;
  endtask

  initial begin
    for (int which = 0; which < CASES; which++)
      run_case(which);
    $display("x_outputs %0d", x_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
