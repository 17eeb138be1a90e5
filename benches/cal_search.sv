// Power-up search of the skiramp model with ramp_hg on, then one ramp of 2 us and 1024 clocks at the chosen code.
`timescale 1ns/1ps

module cal_search;

  localparam real PERIOD = 50.0;
  localparam int  SEARCH_LIMIT = 40000;   // clocks, above nine timed-out trials
  localparam int  RAMP_CLOCKS = 1070;     // 2 us of start, 1024 clocks and a few to spare

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic       rst_n = 1'b0;
  logic [3:0] start_code;
  logic       cal_busy, cal_done, cal_fail;
  logic [5:0] trim_code;
  logic [9:0] cal_count, cal_count_hg;
  logic       cal_fail_hg;
  real        ramp_out, ramp_hg;

  // ramp_run is high from power-up, so the ramp starts as soon as the search ends
  skiramp_model dut (
    .clk, .rst_n, .ramp_run(1'b1), .start_code, .cal_req(1'b0), .trim_force(1'b0), .trim_in(6'd0), .hg_en(1'b1),
    .cal_busy, .cal_done, .cal_fail, .trim_code, .cal_count, .cal_count_hg, .cal_fail_hg, .ramp_out, .ramp_hg
  );

  // The search loop below sees cal_busy low one clock after the release, so the release is kept here.
  real released_ns = 0.0;
  always @(negedge dut.int_rst) released_ns = $realtime;

  initial begin
    string blocks, ramp_path;
    int    code, file, clocks;
    real   release_ns;

    if (!$value$plusargs("blocks=%s", blocks) || !$value$plusargs("ramp=%s", ramp_path) ||
        !$value$plusargs("start_code=%d", code))
      $fatal(1, "cal_search: needs +blocks=FILE +ramp=FILE +start_code=N");
    start_code = code;
    dut.analog.load(blocks);

    // release between clock edges
    #510 rst_n = 1'b1;

    clocks = 0;
    while (cal_busy !== 1'b0 && clocks < SEARCH_LIMIT) begin
      @(posedge clk);
      clocks++;
    end
    if (cal_busy !== 1'b0)
      $fatal(1, "cal_search: the search did not end within %0d clocks", SEARCH_LIMIT);
    if (dut.int_rst !== 1'b0) begin
      @(negedge dut.int_rst);
      release_ns = $realtime;
    end else
      release_ns = released_ns;

    // Samples just after the model's steps, stamped with the step's own time
    file = $fopen(ramp_path, "w");
    if (file == 0)
      $fatal(1, "cal_search: cannot write %s", ramp_path);
    $fdisplay(file, "time ramp_out ramp_hg");
    #(dut.analog.STEP_NS / 2 + 0.001);
    for (int n = 0; n < RAMP_CLOCKS; n++) begin
      $fdisplay(file, "%.6e %.9e %.9e", 1e-9 * dut.analog.last_ns, ramp_out, ramp_hg);
      #(PERIOD);
    end
    $fclose(file);

    $display("code = %0d", trim_code);
    $display("count = %0d", cal_count);
    $display("done = %0d", cal_done);
    $display("fail = %0d", cal_fail);
    $display("count_hg = %0d", cal_count_hg);
    $display("fail_hg = %0d", cal_fail_hg);
    $display("search_us = %.3f", 1e-3 * release_ns);
    $display("release_s = %.9e", 1e-9 * release_ns);
    $display("outside_table = %0d", dut.analog.outside_table);
    $finish;
  end

endmodule
