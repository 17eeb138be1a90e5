`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD = 50.0;
  localparam int  SEARCH_LIMIT = 40000;   // clocks, above eight timed-out trials
  localparam string TYPICAL_TABLE = "tests/cases/logic_blocks_tt.dat";

  // INPUTS
  // Every input, the clock included, starts unknown.
  logic       clk;
  logic       rst_n;
  logic       ramp_run;
  logic [3:0] start_code;
  logic       cal_req;
  logic       trim_force;
  logic [5:0] trim_in;
  logic       hg_en;
  logic       cmp_unknown = 1'b1;       // holds cmp_out unknown whatever the model does
  logic       cmp_model;
  logic       cmp_out;
  bit         clock_on = 1'b0;
  bit         random_inputs = 1'b0;     // new random inputs on every falling edge
  int         seed = 1;

  always begin
    wait (clock_on);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  assign cmp_out = cmp_unknown ? 1'bx : cmp_model;

  // RTL AND MODEL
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

  // The full search must reach the check trial, so that its outputs are seen switching
  bit check_trial_seen = 1'b0;
  always @(posedge cmp_sel) check_trial_seen = 1'b1;

  // UNKNOWN OUTPUTS
  localparam int OUTPUT_BITS = 40;
  logic [OUTPUT_BITS - 1:0] outputs;
  bit                       counting = 1'b0;
  int                       x_outputs = 0;
  int                       edges = 0;

  assign outputs = {cal_busy, cal_done, cal_fail, trim_code, start_sel, int_rst, win_sel, cmp_en, cal_count,
                    hg_on, win_hg, cmp_sel, cal_count_hg, cal_fail_hg};

  always @(posedge clk or negedge clk) begin
    if (counting) begin
      edges++;
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          x_outputs++;
    end
  end

  // STIMULUS
  task automatic unknown_inputs();
    ramp_run = 1'bx;
    start_code = 'x;
    cal_req = 1'bx;
    trim_force = 1'bx;
    trim_in = 'x;
    hg_en = 1'bx;
    cmp_unknown = 1'b1;
  endtask

  task automatic random_values();
    ramp_run = $random(seed);
    start_code = $random(seed);
    cal_req = $random(seed);
    trim_force = $random(seed);
    trim_in = $random(seed);
    hg_en = $random(seed);
  endtask

  // Inputs that a search accepts, with its check trial on ramp_hg, the rest random
  task automatic search_inputs();
    random_values();
    cal_req = 1'b0;
    trim_force = 1'b0;
    hg_en = 1'b1;
    cmp_unknown = 1'b0;
  endtask

  // ramp_run, start_code, trim_in and hg_en move on every falling edge while the search runs, and cal_req
  // stays low
  always @(negedge clk) begin
    if (random_inputs) begin
      ramp_run = $random(seed);
      start_code = $random(seed);
      trim_in = $random(seed);
      hg_en = $random(seed);
    end
  end

  initial begin
    int    clocks;
    string path;
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("table=%s", path))
      path = TYPICAL_TABLE;
    analog.load(path);

    // Reset with the clock and every input unknown, then random inputs while the clock starts
    #10 rst_n = 1'b0;
    #100;
    clk = 1'b0;
    clock_on = 1'b1;
    counting = 1'b1;
    repeat (10) begin
      @(negedge clk);
      random_values();
      @(posedge clk);
      unknown_inputs();
    end

    // Release into a search, then reset again inside a trial with every input unknown
    @(negedge clk);
    search_inputs();
    #5 rst_n = 1'b1;
    random_inputs = 1'b1;
    repeat (500) @(negedge clk);
    random_inputs = 1'b0;
    #7 unknown_inputs();
    rst_n = 1'b0;
    repeat (10) @(negedge clk);

    // Release and run the whole search
    search_inputs();
    #5 rst_n = 1'b1;
    random_inputs = 1'b1;
    clocks = 0;
    while (!(cal_busy === 1'b0 && cal_done === 1'b1) && clocks < SEARCH_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    if (!(cal_busy === 1'b0 && cal_done === 1'b1))
      $fatal(1, "logic_reset: the search did not end within %0d clocks", SEARCH_LIMIT);
    if (!check_trial_seen)
      $fatal(1, "logic_reset: the search ran no check trial on ramp_hg");
    repeat (50) @(negedge clk);
    counting = 1'b0;

    $display("edges = %0d", edges);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
