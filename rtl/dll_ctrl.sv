`timescale 1ns / 1ps

module dll_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    input  logic [5:0] coarse,
    input  logic       early,
    input  logic       late,
    input  logic       vctl_low,
    input  logic       vctl_high,
    input  logic       margin_low,
    input  logic       margin_high,
    input  logic       fb_div,
    output logic [2:0] band,
    output logic       line_reset,
    output logic       arm,
    output logic       cancel_en,
    output logic       clk_en,
    output logic [5:0] wgray,
    output logic [5:0] rgray,
    output logic       locked,
    output logic       cal_fail
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_WCODE  = 3'd1;
  localparam logic [2:0] ADDR_RCODE  = 3'd2;
  localparam logic [2:0] ADDR_STATUS = 3'd3;
  localparam logic [2:0] ADDR_TIMING = 3'd4;
  localparam logic [2:0] ADDR_COUNTS = 3'd5;
  localparam logic [2:0] ADDR_FLAGS  = 3'd6;

  localparam logic [2:0] LAST_BAND = 3'd7;
  localparam logic [5:0] GOOD = 6'b000111;
  localparam int DECIDE_SAMPLES = 8;
  localparam int SETTLE_RETRIES = 4;
  localparam int LOCK_TIMEOUT = 64;
  localparam int STOP_CYCLES = 2;
  // fb_div toggles every 4 clk_div cycles while fb runs at the input's rate
  localparam int FB_QUIET_CYCLES = 16;
  localparam logic [1:0] STEP_NONE = 2'd0;
  localparam logic [1:0] STEP_UP = 2'd1;
  localparam logic [1:0] STEP_DOWN = 2'd2;

  typedef enum logic [2:0] {
    IDLE,
    RESET,
    SETTLE,
    DECIDE,
    LOCKING,
    TRACK,
    STOP,
    FAIL
  } state_t;

  // reset release
  logic reset_meta_n, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // input synchronisers
  logic [13:0] sync_meta, sync_out;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sync_meta <= '0;
      sync_out  <= '0;
    end else begin
      sync_meta <= {fb_div, reg_write, margin_high, margin_low, vctl_high, vctl_low, late, early, coarse};
      sync_out  <= sync_meta;
    end
  end

  logic [5:0] coarse_s;
  logic early_s, late_s, vctl_low_s, vctl_high_s, margin_low_s, margin_high_s, write_s, fb_div_s;

  assign {fb_div_s, write_s, margin_high_s, margin_low_s, vctl_high_s, vctl_low_s, late_s, early_s, coarse_s} =
      sync_out;

  // write strobe
  // sync_out shows its reset 0 for one cycle after reset_n rises, so toggles are
  // looked for only from the third cycle, once write_last holds a synchronised
  // level. A reg_write held high through reset is then the starting level and
  // writes nothing.
  logic       write_last;
  logic [2:0] write_ready;
  logic       write_pulse;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      write_last  <= 1'b0;
      write_ready <= '0;
    end else begin
      write_last  <= write_s;
      write_ready <= {write_ready[1:0], 1'b1};
    end
  end

  assign write_pulse = write_ready[2] && (write_s != write_last);

  logic write_ctrl, write_status, write_flags;
  assign write_ctrl   = write_pulse && (reg_addr == ADDR_CTRL);
  assign write_status = write_pulse && (reg_addr == ADDR_STATUS);
  assign write_flags  = write_pulse && (reg_addr == ADDR_FLAGS);

  // register file
  logic [6:0] ctrl;
  logic [5:0] wcode;
  logic [5:0] rcode;
  logic [7:0] timing;
  logic [3:0] counts;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ctrl   <= '0;
      wcode  <= '0;
      rcode  <= 6'd16;
      timing <= 8'hf8;
      counts <= 4'd8;
    end else if (write_pulse) begin
      case (reg_addr)
        ADDR_CTRL:   ctrl <= reg_wdata[6:0];
        ADDR_WCODE:  wcode <= reg_wdata[5:0];
        ADDR_RCODE:  rcode <= reg_wdata[5:0];
        ADDR_TIMING: timing <= reg_wdata;
        ADDR_COUNTS: counts <= reg_wdata[3:0];
        default:     ;
      endcase
    end
  end

  logic cancel_bypass;
  assign cancel_bypass = ctrl[1];

  logic       start_enable, start_relock;
  logic [2:0] start_band;
  assign start_enable = reg_wdata[0];
  assign start_band   = reg_wdata[2] ? reg_wdata[5:3] : 3'd0;
  // A relock keeps vctl where it was held and goes straight to LOCKING in the written band.
  // A harmonic or out-of-window start then times out of LOCKING into the band search.
  assign start_relock = reg_wdata[6] && reg_wdata[2];

  logic clear_lost, clear_harmonic, clear_fb_lost;
  assign clear_lost     = reg_wdata[1];
  assign clear_harmonic = reg_wdata[2];
  assign clear_fb_lost  = reg_wdata[0];

  // sequence lengths
  logic [6:0] reset_cycles, settle_cycles, lock_cycles;

  assign reset_cycles  = (counts == 4'd0) ? 7'd1 : {2'b00, counts, 1'b0};
  assign settle_cycles = (timing[3:0] == 4'd0) ? 7'd1 : {1'b0, timing[3:0], 2'b00};
  assign lock_cycles   = {3'b000, timing[7:4]} + 7'd1;

  // sample classes
  logic is_short, is_good, is_long, is_harmonic, sample_bad;

  always_comb begin
    is_short    = (coarse_s == 6'b000000) || (coarse_s == 6'b000001) || (coarse_s == 6'b000011);
    is_good     = (coarse_s == GOOD);
    is_long     = (coarse_s == 6'b000110) || (coarse_s == 6'b001100) || (coarse_s == 6'b001000);
    is_harmonic = !is_short && !is_good && !is_long;
    sample_bad  = !is_good || early_s || late_s;
  end

  // fb monitor
  // A slow band can swallow every edge before fb while the receiver still clocks the logic.
  // fb_quiet counts the active cycles since fb_div last changed.
  logic       fb_last;
  logic [4:0] fb_quiet, fb_quiet_next;
  logic       fb_stopped;

  // state registers
  state_t     state, state_next;
  logic [2:0] band_q, band_next;
  logic [6:0] count, count_next;
  logic [4:0] good_run, good_run_next;
  logic [2:0] retries, retries_next;
  state_t     stop_target, stop_target_next;
  logic [2:0] stop_band, stop_band_next;
  logic       lock_lost, lock_lost_next;
  logic       harmonic, harmonic_next;
  logic [1:0] margin_step, margin_step_next;
  logic       band0_wrong, band0_wrong_next;
  logic       fb_lost, fb_lost_next;

  // decide tallies
  logic [3:0] short_count, short_count_next;
  logic [3:0] good_count, good_count_next;
  logic [3:0] wrong_count, wrong_count_next;
  logic       seen_early, seen_late, seen_vlow, seen_vhigh, seen_mlow, seen_mhigh;
  logic       seen_early_next, seen_late_next, seen_vlow_next;
  logic       seen_vhigh_next, seen_mlow_next, seen_mhigh_next;

  // track monitors
  logic [6:0] bad_history, bad_history_next;
  logic [7:0] bad_window;
  logic [3:0] bad_total;
  logic [3:0] low_run, low_run_next, low_run_step;
  logic [3:0] high_run, high_run_next, high_run_step;

  logic [6:0] bad_shift;
  assign bad_window = {bad_history, sample_bad};
  assign bad_shift  = bad_window[6:0];

  // sample tallies including the current sample
  logic [3:0] short_sum, good_sum, wrong_sum;
  logic       any_early, any_late, any_vlow, any_vhigh, any_mlow, any_mhigh;

  always_comb begin
    short_sum = short_count + {3'b000, is_short};
    good_sum  = good_count + {3'b000, is_good};
    wrong_sum = wrong_count + {3'b000, is_long || is_harmonic};
    any_early = seen_early || early_s;
    any_late  = seen_late || late_s;
    any_vlow  = seen_vlow || vctl_low_s;
    any_vhigh = seen_vhigh || vctl_high_s;
    any_mlow  = seen_mlow || margin_low_s;
    any_mhigh = seen_mhigh || margin_high_s;

    bad_total = '0;
    for (int i = 0; i < 8; i++) bad_total = bad_total + {3'b000, bad_window[i]};
    low_run_step  = vctl_low_s ? low_run + 4'd1 : 4'd0;
    high_run_step = vctl_high_s ? high_run + 4'd1 : 4'd0;
  end

  always_comb begin
    state_next       = state;
    band_next        = band_q;
    count_next       = count + 7'd1;
    good_run_next    = '0;
    retries_next     = retries;
    stop_target_next = stop_target;
    stop_band_next   = stop_band;
    lock_lost_next   = lock_lost;
    harmonic_next    = harmonic;
    margin_step_next = margin_step;
    band0_wrong_next = band0_wrong;
    fb_lost_next     = fb_lost;

    if (write_status && clear_lost) lock_lost_next = 1'b0;
    if (write_status && clear_harmonic) harmonic_next = 1'b0;
    if (write_flags && clear_fb_lost) fb_lost_next = 1'b0;

    case (state)
      IDLE: begin
        if (write_ctrl && start_enable) begin
          if (start_relock) state_next = LOCKING;
          else state_next = RESET;
          band_next = start_band;
        end
      end

      RESET: begin
        if (count + 7'd1 >= reset_cycles) state_next = SETTLE;
      end

      SETTLE: begin
        if (count + 7'd1 >= settle_cycles) state_next = DECIDE;
      end

      DECIDE: begin
        if (count == 7'(DECIDE_SAMPLES - 1)) begin
          if (wrong_sum > 4'(DECIDE_SAMPLES / 2)) begin
            // a second wrong reading in band 0 means even its fastest delay is past T
            harmonic_next = 1'b1;
            if (band_q == 3'd0 && band0_wrong) state_next = FAIL;
            else begin
              state_next       = RESET;
              band_next        = 3'd0;
              band0_wrong_next = (band_q == 3'd0);
            end
          end else if (short_sum > 4'(DECIDE_SAMPLES / 2) || any_vlow) begin
            if (band_q == LAST_BAND) state_next = FAIL;
            else begin
              state_next = RESET;
              band_next  = band_q + 3'd1;
            end
          end else if (good_sum == 4'(DECIDE_SAMPLES) && !any_early && !any_late && !any_vhigh) begin
            // a lock near a window edge moves once to the neighbouring band, so drift after lock has room
            if (any_mlow && !any_mhigh && band_q != LAST_BAND && margin_step != STEP_DOWN) begin
              state_next       = RESET;
              band_next        = band_q + 3'd1;
              margin_step_next = STEP_UP;
            end else if (any_mhigh && !any_mlow && band_q != 3'd0 && margin_step != STEP_UP) begin
              state_next       = RESET;
              band_next        = band_q - 3'd1;
              margin_step_next = STEP_DOWN;
            end else begin
              state_next = LOCKING;
            end
          end else if (any_vhigh || (any_late && any_mhigh)) begin
            // Held above the window the band is too slow, even with a good pattern. A line that
            // lost pulses while settling can leave the loop there without a late sample.
            if (band_q == 3'd0) state_next = FAIL;
            else begin
              state_next = RESET;
              band_next  = band_q - 3'd1;
            end
          end else if (retries < 3'(SETTLE_RETRIES)) begin
            state_next   = SETTLE;
            retries_next = retries + 3'd1;
          end else if (band_q == LAST_BAND) begin
            state_next = FAIL;
          end else begin
            state_next = RESET;
            band_next  = band_q + 3'd1;
          end
        end
      end

      LOCKING: begin
        good_run_next = (sample_bad || vctl_low_s || vctl_high_s) ? 5'd0 : good_run + 5'd1;
        if (low_run_step >= 4'd8) begin
          if (band_q == LAST_BAND) state_next = FAIL;
          else begin
            state_next = RESET;
            band_next  = band_q + 3'd1;
          end
        end else if (high_run_step >= 4'd8) begin
          if (band_q == 3'd0) state_next = FAIL;
          else begin
            state_next = RESET;
            band_next  = band_q - 3'd1;
          end
        end else if ({2'b00, good_run_next} >= lock_cycles) state_next = TRACK;
        else if (count == 7'(LOCK_TIMEOUT - 1)) begin
          state_next = RESET;
          band_next  = 3'd0;
        end
      end

      TRACK: begin
        if (low_run_step >= 4'd8) begin
          lock_lost_next   = 1'b1;
          state_next       = STOP;
          stop_band_next   = band_q;
          if (band_q == LAST_BAND) stop_target_next = FAIL;
          else begin
            stop_target_next = RESET;
            stop_band_next   = band_q + 3'd1;
          end
        end else if (high_run_step >= 4'd8) begin
          lock_lost_next   = 1'b1;
          state_next       = STOP;
          stop_band_next   = band_q;
          if (band_q == 3'd0) stop_target_next = FAIL;
          else begin
            stop_target_next = RESET;
            stop_band_next   = band_q - 3'd1;
          end
        end else if (bad_total >= 4'd4) begin
          lock_lost_next = 1'b1;
          state_next     = LOCKING;
        end
      end

      // clocks are stopped here before the line is disturbed
      STOP: begin
        if (count == 7'(STOP_CYCLES - 1)) begin
          state_next = stop_target;
          band_next  = stop_band;
        end
      end

      FAIL: begin
        if (write_ctrl) begin
          if (start_enable) begin
            state_next = RESET;
            band_next  = start_band;
          end else state_next = IDLE;
        end
      end

      default: state_next = IDLE;
    endcase

    // With fb stopped the line restarts from band 0, whose fastest delay passes every input
    // rate. TRACK stops the output clocks first.
    if (fb_stopped) begin
      fb_lost_next = 1'b1;
      if (state == TRACK) begin
        lock_lost_next   = 1'b1;
        state_next       = STOP;
        stop_target_next = RESET;
        stop_band_next   = 3'd0;
      end else if (state == STOP) begin
        if (stop_target != IDLE) begin
          stop_target_next = RESET;
          stop_band_next   = 3'd0;
        end
      end else begin
        state_next = RESET;
        band_next  = 3'd0;
        count_next = '0;
      end
    end

    // disable from a running state
    if (write_ctrl && !start_enable && state != IDLE && state != FAIL) begin
      if (state == TRACK) begin
        state_next       = STOP;
        stop_target_next = IDLE;
        stop_band_next   = band_q;
      end else if (state == STOP) begin
        stop_target_next = IDLE;
        stop_band_next   = band_q;
        if (state_next != STOP) begin
          state_next = IDLE;
          band_next  = band_q;
        end
      end else begin
        state_next = IDLE;
        band_next  = band_q;
      end
    end

    if (state_next != state) count_next = '0;
    if (state_next == TRACK || ((state == IDLE || state == FAIL) && state_next != state)) begin
      margin_step_next = STEP_NONE;
      band0_wrong_next = 1'b0;
    end
    if (state_next == RESET) retries_next = '0;
  end

  always_comb begin
    fb_stopped    = (state != IDLE) && (state != FAIL) && (fb_quiet >= 5'(FB_QUIET_CYCLES - 1));
    fb_quiet_next = fb_quiet + 5'd1;
    if (state == IDLE || state == FAIL || fb_div_s != fb_last || fb_stopped) fb_quiet_next = '0;
  end

  // tallies and monitors restart on every entry
  always_comb begin
    if (state == DECIDE && state_next == DECIDE) begin
      short_count_next = short_sum;
      good_count_next  = good_sum;
      wrong_count_next = wrong_sum;
      seen_early_next  = any_early;
      seen_late_next   = any_late;
      seen_vlow_next   = any_vlow;
      seen_vhigh_next  = any_vhigh;
      seen_mlow_next   = any_mlow;
      seen_mhigh_next  = any_mhigh;
    end else begin
      short_count_next = '0;
      good_count_next  = '0;
      wrong_count_next = '0;
      seen_early_next  = 1'b0;
      seen_late_next   = 1'b0;
      seen_vlow_next   = 1'b0;
      seen_vhigh_next  = 1'b0;
      seen_mlow_next   = 1'b0;
      seen_mhigh_next  = 1'b0;
    end

    if (state == TRACK && state_next == TRACK) bad_history_next = bad_shift;
    else bad_history_next = '0;

    if ((state == TRACK || state == LOCKING) && state_next == state) begin
      low_run_next  = low_run_step;
      high_run_next = high_run_step;
    end else begin
      low_run_next  = '0;
      high_run_next = '0;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= IDLE;
      band_q      <= '0;
      count       <= '0;
      good_run    <= '0;
      retries     <= '0;
      stop_target <= IDLE;
      stop_band   <= '0;
      lock_lost   <= 1'b0;
      harmonic    <= 1'b0;
      margin_step <= STEP_NONE;
      band0_wrong <= 1'b0;
      short_count <= '0;
      good_count  <= '0;
      wrong_count <= '0;
      seen_early  <= 1'b0;
      seen_late   <= 1'b0;
      seen_vlow   <= 1'b0;
      seen_vhigh  <= 1'b0;
      seen_mlow   <= 1'b0;
      seen_mhigh  <= 1'b0;
      bad_history <= '0;
      low_run     <= '0;
      high_run    <= '0;
      fb_lost     <= 1'b0;
      fb_last     <= 1'b0;
      fb_quiet    <= '0;
    end else begin
      state       <= state_next;
      band_q      <= band_next;
      count       <= count_next;
      good_run    <= good_run_next;
      retries     <= retries_next;
      stop_target <= stop_target_next;
      stop_band   <= stop_band_next;
      margin_step <= margin_step_next;
      band0_wrong <= band0_wrong_next;
      lock_lost   <= lock_lost_next;
      harmonic    <= harmonic_next;
      short_count <= short_count_next;
      good_count  <= good_count_next;
      wrong_count <= wrong_count_next;
      seen_early  <= seen_early_next;
      seen_late   <= seen_late_next;
      seen_vlow   <= seen_vlow_next;
      seen_vhigh  <= seen_vhigh_next;
      seen_mlow   <= seen_mlow_next;
      seen_mhigh  <= seen_mhigh_next;
      bad_history <= bad_history_next;
      low_run     <= low_run_next;
      high_run    <= high_run_next;
      fb_lost     <= fb_lost_next;
      fb_last     <= fb_div_s;
      fb_quiet    <= fb_quiet_next;
    end
  end

  // interpolator codes
  function automatic logic [5:0] step_toward(input logic [5:0] position, input logic [5:0] target);
    logic [5:0] distance;
    distance = target - position;
    if (distance == 6'd0) return position;
    else if (distance <= 6'd32) return position + 6'd1;
    else return position - 6'd1;
  endfunction

  function automatic logic [5:0] to_gray(input logic [5:0] value);
    return value ^ (value >> 1);
  endfunction

  logic [5:0] wposition, rposition, wposition_next, rposition_next;

  always_comb begin
    wposition_next = wposition;
    rposition_next = rposition;
    if (state == TRACK && state_next == TRACK) begin
      wposition_next = step_toward(wposition, wcode);
      rposition_next = step_toward(rposition, rcode);
    end
  end

  // registered outputs
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      wposition  <= '0;
      rposition  <= 6'd16;
      wgray      <= to_gray(6'd0);
      rgray      <= to_gray(6'd16);
      band       <= '0;
      line_reset <= 1'b0;
      arm        <= 1'b0;
      cancel_en  <= 1'b0;
      clk_en     <= 1'b0;
      locked     <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      wposition  <= wposition_next;
      rposition  <= rposition_next;
      wgray      <= to_gray(wposition_next);
      rgray      <= to_gray(rposition_next);
      band       <= band_next;
      line_reset <= (state_next == RESET);
      arm        <= (state_next == SETTLE) || (state_next == DECIDE) || (state_next == LOCKING) ||
                    (state_next == TRACK) || (state_next == STOP);
      cancel_en  <= (state_next == TRACK) && !cancel_bypass;
      clk_en     <= (state_next == TRACK);
      locked     <= (state_next == TRACK);
      cal_fail   <= (state_next == FAIL);
    end
  end

  // read port
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {1'b0, ctrl};
      ADDR_WCODE:  reg_rdata = {2'b00, wcode};
      ADDR_RCODE:  reg_rdata = {2'b00, rcode};
      ADDR_STATUS: reg_rdata = {band, cancel_en, cal_fail, harmonic, lock_lost, locked};
      ADDR_TIMING: reg_rdata = timing;
      ADDR_COUNTS: reg_rdata = {4'b0000, counts};
      ADDR_FLAGS:  reg_rdata = {7'b0000000, fb_lost};
      default:     reg_rdata = 8'h00;
    endcase
  end

endmodule
