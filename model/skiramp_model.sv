// Real-number model of the skiramp analog blocks around the unchanged calibration RTL.
`timescale 1ns/1ps

module skiramp_analog (
  input  logic       en,          // rst_n, powers the analog down when low
  input  logic       int_rst,
  input  logic [5:0] trim_code,
  input  logic [3:0] start_sel,
  input  logic       win_sel,
  input  logic       cmp_en,
  input  logic       hg_on,
  input  logic       win_hg,
  input  logic       cmp_sel,
  output real        ramp_out,
  output real        ramp_hg,
  output logic       cmp_out
);

  // BLOCK DATA, SI units, loaded from a file written by the cal bench
  localparam real LEVEL_CENTRE = 0.9;   // level at which current[] is given
  localparam int  BUFFER_POINTS = 256;
  localparam int  OUT = 0, HG = 1;     // buffer of ramp_out, buffer of ramp_hg

  real current [64];          // Rtrim current per code at LEVEL_CENTRE
  real capacitance;
  real level_a, level_b;      // I(k, v) = current[k] (1 + a (v - 0.9) + b (v - 0.9)^2)
  real start_level [16];      // start wiper per start code
  real ota_offset;
  real window_low, window_high;
  real window_hg;             // 384 mV tap
  real offset_low, offset_high;
  real hysteresis;
  real delay_s;
  real gain_hg;               // hg = W + g (v - V0) after release, W the start wiper
  real buffer_in [2][BUFFER_POINTS];
  real buffer_error [2][BUFFER_POINTS];
  int  buffer_points [2] = '{0, 0};
  int  outside_table = 0;     // either buffer's error asked for outside its sweep
  logic loaded = 1'b0;

  // One "key value" or "key index value" line each; buffer and buffer_hg lines hold an input level and its error.
  task automatic load(input string path);
    int          file, index, seen, currents, starts, buffer, points;
    real         value, error;
    logic [95:0] key;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open %s", path);
    seen = 0;
    currents = 0;
    starts = 0;
    buffer_points = '{0, 0};
    while ($fscanf(file, "%s", key) == 1) begin
      if (key == "current" || key == "start") begin
        if ($fscanf(file, "%d %f", index, value) != 2)
          $fatal(1, "model: %s: %0s line unreadable", path, key);
        if (key == "current" && index == currents && index < 64) begin
          current[index] = value;
          currents++;
        end else if (key == "start" && index == starts && index < 16) begin
          start_level[index] = value;
          starts++;
        end else
          $fatal(1, "model: %s: %0s %0d out of order", path, key, index);
      end else if (key == "buffer" || key == "buffer_hg") begin
        buffer = (key == "buffer_hg") ? HG : OUT;
        points = buffer_points[buffer];
        if ($fscanf(file, "%f %f", value, error) != 2 || points == BUFFER_POINTS)
          $fatal(1, "model: %s: %0s point %0d unreadable", path, key, points);
        if (points > 0 && value <= buffer_in[buffer][points - 1])
          $fatal(1, "model: %s: %0s sweep not increasing at point %0d", path, key, points);
        buffer_in[buffer][points] = value;
        buffer_error[buffer][points] = error;
        buffer_points[buffer] = points + 1;
      end else begin
        if ($fscanf(file, "%f", value) != 1)
          $fatal(1, "model: %s: %0s has no value", path, key);
        case (key)
          "capacitance": begin capacitance = value; seen |= 1 << 0; end
          "level_a":     begin level_a = value;     seen |= 1 << 1; end
          "level_b":     begin level_b = value;     seen |= 1 << 2; end
          "ota_offset":  begin ota_offset = value;  seen |= 1 << 3; end
          "window_low":  begin window_low = value;  seen |= 1 << 4; end
          "window_high": begin window_high = value; seen |= 1 << 5; end
          "offset_low":  begin offset_low = value;  seen |= 1 << 6; end
          "offset_high": begin offset_high = value; seen |= 1 << 7; end
          "hysteresis":  begin hysteresis = value;  seen |= 1 << 8; end
          "delay":       begin delay_s = value;     seen |= 1 << 9; end
          "gain_hg":     begin gain_hg = value;     seen |= 1 << 10; end
          "window_hg":   begin window_hg = value;   seen |= 1 << 11; end
          default: $fatal(1, "model: %s: unknown key %0s", path, key);
        endcase
      end
    end
    if (!$feof(file))
      $fatal(1, "model: %s: unreadable line", path);
    $fclose(file);
    if (seen != 12'hfff || currents != 64 || starts != 16 || buffer_points[OUT] < 2 || buffer_points[HG] < 2)
      $fatal(1, "model: %s: data missing (keys %h, %0d currents, %0d starts, %0d buffer and %0d buffer_hg points)",
             path, seen, currents, starts, buffer_points[OUT], buffer_points[HG]);
    if (capacitance <= 0.0 || delay_s < 0.0 || hysteresis < 0.0 || gain_hg <= 0.0 || gain_hg >= 1.0)
      $fatal(1, "model: %s: capacitance, delay, hysteresis or gain_hg out of range", path);
    loaded = 1'b1;
  endtask

  // EQUATIONS
  function automatic real level_factor(input real v);
    return 1.0 + level_a * (v - LEVEL_CENTRE) + level_b * (v - LEVEL_CENTRE) ** 2;
  endfunction

  // dv/dt in V/s
  function automatic real rate(input logic [5:0] code, input real v);
    return current[code] * level_factor(v) / capacitance;
  endfunction

  // Buffer error e(v) or e_hg(v), interpolated in its sweep
  function automatic real sweep_error(input int buffer, input real v);
    int low, high, middle, last;
    last = buffer_points[buffer] - 1;
    if (v < buffer_in[buffer][0] || v > buffer_in[buffer][last]) begin
      outside_table++;
      return v < buffer_in[buffer][0] ? buffer_error[buffer][0] : buffer_error[buffer][last];
    end
    low = 0;
    high = last;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (buffer_in[buffer][middle] < v)
        low = middle;
      else
        high = middle;
    end
    return buffer_error[buffer][low] + (buffer_error[buffer][high] - buffer_error[buffer][low]) *
           (v - buffer_in[buffer][low]) / (buffer_in[buffer][high] - buffer_in[buffer][low]);
  endfunction

  function automatic real buffer_offset(input real v);
    return sweep_error(OUT, v);
  endfunction

  function automatic real buffer_hg_offset(input real v);
    return sweep_error(HG, v);
  endfunction

  // INTEGRATOR
  // Steps of 5 ns, offset by half a step from the clock grid, so the model never moves on a clock edge.
  // last_ns is the time of the present ramp_out.
  localparam real STEP_NS = 5.0;
  real v = 0.0;
  real hg = 0.0;
  real release_level = 0.0;   // V0, v when the reset opens
  real release_hg = 0.0;      // W, the start wiper that the hg reset path held hg at
  real last_ns = 0.0;
  real previous_out = 0.0;
  real previous_hg = 0.0;

  always @(negedge int_rst) begin
    v = start_level[start_sel] + ota_offset;
    release_level = v;
    release_hg = start_level[start_sel];
    last_ns = $realtime;
  end

  initial begin
    #(STEP_NS / 2);
    forever begin
      real dt, midpoint;
      previous_out = ramp_out;
      previous_hg = ramp_hg;
      dt = 1e-9 * ($realtime - last_ns);
      if (!loaded || en !== 1'b1)
        v = 0.0;
      else if (int_rst !== 1'b0)
        v = start_level[start_sel] + ota_offset;
      else begin
        midpoint = v + 0.5 * dt * rate(trim_code, v);
        v = v + dt * rate(trim_code, midpoint);
      end
      last_ns = $realtime;

      // HG divider: the reset path holds hg at the start wiper W, without the OTA's offset, and
      // hg = W + g (v - V0) once the reset opens
      if (int_rst !== 1'b0)
        hg = start_level[start_sel];
      else
        hg = release_hg + gain_hg * (v - release_level);

      ramp_out = (loaded && en === 1'b1) ? v + buffer_offset(v) : 0.0;
      ramp_hg = (loaded && en === 1'b1 && hg_on === 1'b1) ? hg + buffer_hg_offset(hg) : 0.0;
      compare();
      #(STEP_NS);
    end
  end

  // COMPARATOR
  // Trips at the reference plus its offset and half the hysteresis; the crossing is placed inside the step.
  logic state = 1'b0;

  function automatic real after(input real crossing_ns);
    return (1e9 * delay_s > crossing_ns) ? 1e9 * delay_s - crossing_ns : 0.0;
  endfunction

  task automatic compare();
    real reference, rising, falling, crossing_ns, level, previous;
    level    = (cmp_sel === 1'b1) ? ramp_hg : ramp_out;
    previous = (cmp_sel === 1'b1) ? previous_hg : previous_out;
    if (win_sel)
      reference = window_high + offset_high;
    else
      reference = (win_hg ? window_hg : window_low) + offset_low;
    rising  = reference + hysteresis / 2;
    falling = reference - hysteresis / 2;
    if (cmp_en !== 1'b1 || en !== 1'b1) begin
      if (state) begin
        state = 1'b0;
        cmp_out <= 1'b0;
      end
    end else if (!state && level > rising) begin
      state = 1'b1;
      crossing_ns = (previous < rising) ? STEP_NS * (level - rising) / (level - previous) : 0.0;
      cmp_out <= #(after(crossing_ns)) 1'b1;
    end else if (state && level < falling) begin
      state = 1'b0;
      crossing_ns = (previous > falling) ? STEP_NS * (falling - level) / (previous - level) : 0.0;
      cmp_out <= #(after(crossing_ns)) 1'b0;
    end
  endtask

  initial cmp_out = 1'b0;

endmodule


module skiramp_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ramp_run,
  input  logic [3:0] start_code,
  input  logic       cal_req,
  input  logic       trim_force,
  input  logic [5:0] trim_in,
  input  logic       hg_en,
  output logic       cal_busy,
  output logic       cal_done,
  output logic       cal_fail,
  output logic [5:0] trim_code,
  output logic [9:0] cal_count,
  output logic [9:0] cal_count_hg,
  output logic       cal_fail_hg,
  output real        ramp_out,
  output real        ramp_hg
);

  logic [3:0] start_sel;
  logic       int_rst, win_sel, cmp_en, cmp_out, hg_on, win_hg, cmp_sel;

  skiramp_ctrl ctrl (
    .clk, .rst_n, .ramp_run, .start_code, .cal_req, .trim_force, .trim_in, .hg_en, .cmp_out,
    .cal_busy, .cal_done, .cal_fail, .trim_code, .start_sel, .int_rst, .win_sel, .cmp_en, .cal_count,
    .hg_on, .win_hg, .cmp_sel, .cal_count_hg, .cal_fail_hg
  );

  skiramp_analog analog (
    .en(rst_n), .int_rst, .trim_code, .start_sel, .win_sel, .cmp_en, .hg_on, .win_hg, .cmp_sel, .ramp_out, .ramp_hg,
    .cmp_out
  );

endmodule
