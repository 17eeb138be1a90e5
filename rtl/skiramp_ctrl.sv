// Trim search, ramp sequencing and clock gating for the skiramp ramp generator.
`timescale 1ns/1ps

module skiramp_ctrl (
  input  logic       clk,         // 20 MHz
  input  logic       rst_n,       // async reset, active low
  input  logic       ramp_run,    // high runs the ramp, synchronous to clk
  input  logic [3:0] start_code,
  input  logic       cal_req,     // rising edge starts a search
  input  logic       trim_force,
  input  logic [5:0] trim_in,
  input  logic       hg_en,       // runs ramp_hg, taken with the codes
  input  logic       cmp_out,     // comparator, high when its input is above the window reference
  output logic       cal_busy,
  output logic       cal_done,
  output logic       cal_fail,
  output logic [5:0] trim_code,   // drives the trim switches: bit k high puts group k in circuit
  output logic [3:0] start_sel,   // start code in use by the DAC
  output logic       int_rst,     // integrator reset switch closed when high
  output logic       win_sel,     // window reference: 1 selects 1024 mV, 0 hands the choice to win_hg
  output logic       cmp_en,      // comparator powered when high
  output logic [9:0] cal_count,   // window count of the kept code
  output logic       hg_on,       // HG buffer powered when high
  output logic       win_hg,      // with win_sel low: 1 selects 384 mV, 0 selects 512 mV
  output logic       cmp_sel,     // comparator input: 0 is ramp_out, 1 is ramp_hg
  output logic [9:0] cal_count_hg,  // window count of the check trial on ramp_hg
  output logic       cal_fail_hg
);

  // TIMING AND LIMITS
  localparam int SETTLE_CLOCKS   = 64;
  localparam int RESET_CLOCKS    = 40;
  localparam int HG_RESET_CLOCKS = 80;    // after the check trial, whose wiper step reaches hg through C1
  localparam int TIMEOUT_CLOCKS  = 2048;
  localparam logic [9:0] TARGET_COUNT = 10'd512;
  localparam logic [9:0] COUNT_LOW    = 10'd505;
  localparam logic [9:0] COUNT_HIGH   = 10'd519;
  localparam logic [9:0] COUNT_MAX    = 10'd1023;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    TRIAL_RESET,
    TRIAL_RUN,
    END_HOLD,
    IDLE
  } state_t;

  typedef enum logic [1:0] {
    SAR,
    FINAL_LOW,   // trial at the kept code k
    FINAL_HIGH,  // trial at k + 1
    CHECK_HG     // ramp_hg at the chosen code, from start code 0
  } phase_t;

  state_t     state;
  phase_t     phase;
  logic [10:0] timer;          // phase length, and the timeout while a ramp runs
  logic [9:0] window_count;
  logic       in_window;
  logic [1:0] low_samples;     // low samples since win_sel moved, saturates at 2
  logic [2:0] bit_index;
  logic [5:0] kept;
  logic [9:0] low_count;       // count of the trial at k
  logic [3:0] start_taken;     // start code to return to after the check trial
  logic       hold_reset;      // int_rst while the sequencer owns it
  logic       cal_req_last;

  // CLOCK GATE
  logic gated_clk;

  skiramp_clock_gate clock_gate (.clk(clk), .enable(cal_busy | ~ramp_run), .gated_clk(gated_clk));

  // RAMP END
  // This flop runs on the free clock, because outside a search the gated clock never sees ramp_run high.
  // Codes are taken on the first edge after a ramp, so a new code settles through the whole reset and
  // never moves on the edge that releases the next ramp.
  logic ramp_run_last;
  logic ramp_fell;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ramp_run_last <= 1'b0;
    else
      ramp_run_last <= ramp_run;
  end

  assign ramp_fell = ramp_run_last & ~ramp_run;

  // COMPARATOR SYNCHRONIZER
  // Both window edges pass the same two flops, so the added latency cancels in the count.
  logic cmp_meta, cmp_sync;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp_out;
      cmp_sync <= cmp_meta;
    end
  end

  // TRIAL RESULT
  logic       stop_seen;
  logic       timed_out;
  logic [9:0] trial_count;
  logic [9:0] window_next;

  assign window_next = (window_count == COUNT_MAX) ? COUNT_MAX : window_count + 10'd1;
  assign stop_seen   = (state == TRIAL_RUN) && in_window && cmp_sync && (low_samples == 2'd2);
  assign timed_out   = (state == TRIAL_RUN) && !stop_seen && (timer == 11'(TIMEOUT_CLOCKS - 1));
  assign trial_count = stop_seen ? window_next : COUNT_MAX;

  // Distance from the target, for the choice between k and k + 1
  function automatic logic [9:0] distance(input logic [9:0] count);
    return (count > TARGET_COUNT) ? count - TARGET_COUNT : TARGET_COUNT - count;
  endfunction

  function automatic logic outside_window(input logic [9:0] count);
    return (count < COUNT_LOW) || (count > COUNT_HIGH);
  endfunction

  // DECISIONS
  logic [5:0] kept_next;
  logic       choose_high;
  logic [9:0] chosen_count;
  logic       choice_made;     // the trial that ends holds the final choice
  logic [9:0] final_count;

  assign kept_next    = (trial_count <= TARGET_COUNT) ? trim_code : kept;
  assign choose_high  = distance(trial_count) < distance(low_count);
  assign chosen_count = choose_high ? trial_count : low_count;
  assign choice_made  = (phase == FINAL_HIGH) || (phase == FINAL_LOW && kept == 6'd63);
  assign final_count  = (phase == FINAL_HIGH) ? chosen_count : trial_count;

  // SEQUENCER
  logic cal_req_rise;
  assign cal_req_rise = cal_req & ~cal_req_last;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= START;
      phase        <= SAR;
      timer        <= '0;
      window_count <= '0;
      in_window    <= 1'b0;
      low_samples  <= '0;
      bit_index    <= 3'd5;
      kept         <= '0;
      low_count    <= '0;
      hold_reset   <= 1'b1;
      cal_req_last <= 1'b0;
      cal_busy     <= 1'b1;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      trim_code    <= 6'd32;
      start_sel    <= '0;
      start_taken  <= '0;
      win_sel      <= 1'b0;
      cmp_en       <= 1'b0;
      cal_count    <= '0;
      hg_on        <= 1'b0;
      win_hg       <= 1'b0;
      cmp_sel      <= 1'b0;
      cal_count_hg <= '0;
      cal_fail_hg  <= 1'b0;
    end else begin
      cal_req_last <= cal_req;

      if (state == START || (state == IDLE && cal_req_rise)) begin
        // Search start, or a forced load
        start_sel    <= start_code;
        start_taken  <= start_code;
        hg_on        <= hg_en;
        cal_busy     <= 1'b1;
        hold_reset   <= 1'b1;
        cal_fail     <= 1'b0;
        cal_count    <= '0;
        cal_fail_hg  <= 1'b0;
        cal_count_hg <= '0;
        timer        <= '0;
        phase        <= SAR;
        if (trim_force) begin
          trim_code <= trim_in;
          cal_done  <= 1'b1;
          state     <= END_HOLD;
        end else begin
          trim_code <= 6'd32;
          kept      <= '0;
          bit_index <= 3'd5;
          cal_done  <= 1'b0;
          cmp_en    <= 1'b1;
          state     <= SETTLE;
        end
      end else begin
        case (state)
          SETTLE: begin
            timer <= timer + 11'd1;
            if (timer == 11'(SETTLE_CLOCKS - 1)) begin
              timer <= '0;
              state <= TRIAL_RESET;
            end
          end

          TRIAL_RESET: begin
            timer <= timer + 11'd1;
            if (timer == 11'(RESET_CLOCKS - 1)) begin
              timer       <= '0;
              in_window   <= 1'b0;
              low_samples <= '0;
              hold_reset  <= 1'b0;
              state       <= TRIAL_RUN;
            end
          end

          TRIAL_RUN: begin
            timer <= timer + 11'd1;

            // Window edges
            if (!in_window) begin
              if (cmp_sync) begin
                in_window    <= 1'b1;
                window_count <= '0;
                if (phase == CHECK_HG)
                  win_hg <= 1'b0;
                else
                  win_sel <= 1'b1;
              end
            end else begin
              window_count <= window_next;
              if (!cmp_sync && low_samples != 2'd2)
                low_samples <= low_samples + 2'd1;
            end

            // Trial end and decision
            if (stop_seen || timed_out) begin
              hold_reset <= 1'b1;
              win_sel    <= 1'b0;
              win_hg     <= 1'b0;
              timer      <= '0;
              state      <= TRIAL_RESET;

              case (phase)
                SAR: begin
                  kept <= kept_next;
                  if (bit_index == 3'd0) begin
                    trim_code <= kept_next;
                    phase     <= FINAL_LOW;
                  end else begin
                    trim_code <= kept_next | (6'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                  end
                end

                FINAL_LOW: begin
                  low_count <= trial_count;
                  if (kept != 6'd63) begin
                    trim_code <= kept + 6'd1;
                    phase     <= FINAL_HIGH;
                  end
                end

                FINAL_HIGH: begin
                  if (!choose_high)
                    trim_code <= kept;
                end

                default: begin
                  cal_count_hg <= trial_count;
                  cal_fail_hg  <= outside_window(trial_count);
                  start_sel    <= start_taken;
                  cmp_sel      <= 1'b0;
                  cmp_en       <= 1'b0;
                  cal_done     <= 1'b1;
                  state        <= END_HOLD;
                end
              endcase

              // Final choice, then the check trial on ramp_hg while it runs
              if (choice_made) begin
                cal_count <= final_count;
                cal_fail  <= outside_window(final_count);
                if (hg_on) begin
                  phase     <= CHECK_HG;
                  start_sel <= '0;
                  cmp_sel   <= 1'b1;
                  win_hg    <= 1'b1;
                end else begin
                  cmp_en   <= 1'b0;
                  cal_done <= 1'b1;
                  state    <= END_HOLD;
                end
              end
            end
          end

          // The comparator powered down as this reset closed. Its step on the shared bias and the string
          // settles here, because with ramp_run high the reset opens as cal_busy falls.
          END_HOLD: begin
            timer <= timer + 11'd1;
            if (timer == 11'((phase == CHECK_HG ? HG_RESET_CLOCKS : RESET_CLOCKS) - 1)) begin
              cal_busy <= 1'b0;
              state    <= IDLE;
            end
          end

          default: begin
            // Between ramps
            if (ramp_fell) begin
              start_sel   <= start_code;
              start_taken <= start_code;
              hg_on       <= hg_en;
              if (trim_force)
                trim_code <= trim_in;
            end
          end
        endcase
      end
    end
  end

  // The clock stops during a ramp, so outside a search the reset follows ramp_run directly.
  assign int_rst = cal_busy ? hold_reset : ~ramp_run;

endmodule
