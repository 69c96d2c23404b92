// Start-up sequencer and lock monitor of the PLL, clocked by the reference. After reset it lets the bias
// settle, searches the oscillator band by counting div over 64 reference cycles with vctrl at the preset,
// loads that band's pump trim and closes the loop. It then watches pherr for lock and loss of lock, and
// hands the output to the VCO only while locked, with sel_vco dropped four cycles before pd, cal, band or
// ratio move.

module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic       div,
    input  logic       pherr,
    input  logic       vlo,
    input  logic       vhi,

    input  logic [2:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,

    output logic [3:0] band,
    output logic [2:0] trim,
    output logic [3:0] ratio,
    output logic       cal,
    output logic       pfd_en,
    output logic       pd,
    output logic       sel_vco,
    output logic       locked,
    output logic       lol
);

  `include "pll_ctrl_trim.svh"

  typedef enum logic [3:0] {
    OFF      = 4'd0,
    BIAS     = 4'd1,
    SEARCH   = 4'd2,
    NEAREST  = 4'd3,
    VERIFY   = 4'd4,
    TRIM     = 4'd5,
    CLOSE    = 4'd6,
    LOCKED   = 4'd7,
    FAIL     = 4'd8,
    HANDOVER = 4'd9
  } state_t;

  localparam int BIAS_CYCLES = 100;
  localparam int HANDOVER_CYCLES = 4;
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 64;
  localparam int DONE_CYCLES = 12;
  localparam int LOCK_CYCLES = 64;
  localparam int LOSS_CYCLES = 4;
  localparam logic [7:0] TARGET_COUNT = 8'd64;
  localparam logic [4:0] RATIO_MIN = 5'd16;
  localparam logic [4:0] RATIO_MAX = 5'd28;

  localparam int WINDOW_START = SETTLE_CYCLES;
  localparam int WINDOW_STOP = SETTLE_CYCLES + WINDOW_CYCLES;
  localparam int MEASURE_LAST = WINDOW_STOP + DONE_CYCLES - 1;

  state_t state, next_state;
  logic [6:0] timer;

  // Reset synchroniser
  // Assertion is asynchronous, and release waits for two reference edges so that no flip-flop
  // sees it inside its recovery window.
  logic [1:0] reset_sync;
  wire reset_n = reset_sync[1];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  // Register port
  logic       power_down, bypass, manual;
  logic [4:0] ratio_setting;
  logic [3:0] manual_band;
  logic [2:0] manual_trim;
  logic       ratio_error, lol_sticky, drift_sticky;
  logic       restart;

  wire ratio_write = write_enable && address == 3'd1;
  wire ratio_valid = write_data >= 8'(RATIO_MIN) && write_data <= 8'(RATIO_MAX);
  wire recalibrate_write = write_enable && address == 3'd0 && write_data[3];
  wire clear_write = write_enable && address == 3'd3;

  assign restart = (ratio_write && ratio_valid) || recalibrate_write;

  // A calibration that starts on the edge of an accepted write takes the new ratio, because OFF and
  // HANDOVER don't restart on a write.
  wire [4:0] ratio_next = ratio_write && ratio_valid ? write_data[4:0] : ratio_setting;

  // Input synchronisers
  logic [1:0] pherr_sync, vlo_sync, vhi_sync;
  wire pherr_seen = pherr_sync[1];
  wire vlo_seen = vlo_sync[1];
  wire vhi_seen = vhi_sync[1];
  wire drift_live = vlo_seen || vhi_seen;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      pherr_sync <= '0;
      vlo_sync <= '0;
      vhi_sync <= '0;
    end else begin
      pherr_sync <= {pherr_sync[0], pherr};
      vlo_sync <= {vlo_sync[0], vlo};
      vhi_sync <= {vhi_sync[0], vhi};
    end
  end

  // Div-domain counter
  // The window is synchronised into div, the count freezes when the synchronised window falls,
  // and done stays high until the next window clears it.
  logic       window;
  logic [1:0] window_div;
  logic       counting;
  logic [7:0] div_count;
  logic       done_div;

  always_ff @(posedge div or negedge reset_n) begin
    if (!reset_n) begin
      window_div <= '0;
      counting <= 1'b0;
      div_count <= '0;
      done_div <= 1'b0;
    end else begin
      window_div <= {window_div[0], window};
      counting <= window_div[1];
      if (window_div[1]) begin
        done_div <= 1'b0;
        if (!counting)
          div_count <= 8'd1;
        else if (div_count != 8'hff)
          div_count <= div_count + 8'd1;
      end else if (counting) begin
        done_div <= 1'b1;
      end
    end
  end

  // Done flag back in the reference domain
  logic [1:0] done_sync;
  wire done_ref = done_sync[1];

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      done_sync <= '0;
    else
      done_sync <= {done_sync[0], done_div};
  end

  // Measurement sequence, one per search step
  // A done flag counts only once it has been seen low during this measurement, so a flag left
  // high by the previous window and a div that has stopped since both end in the timeout.
  logic [6:0] measure_cycle;
  logic       done_cleared;
  logic       measure_start;
  logic [7:0] last_count;

  wire measuring = state == SEARCH || state == NEAREST;
  wire fresh_done = done_ref && done_cleared;
  wire count_ready = measuring && measure_cycle >= 7'(WINDOW_STOP)
                     && (fresh_done || measure_cycle == 7'(MEASURE_LAST));
  wire [7:0] measured_count = fresh_done ? div_count : 8'd0;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      measure_cycle <= '0;
      window <= 1'b0;
      done_cleared <= 1'b0;
      last_count <= '0;
    end else begin
      if (measure_start) begin
        measure_cycle <= '0;
        done_cleared <= 1'b0;
      end else if (measuring && measure_cycle != 7'(MEASURE_LAST)) begin
        measure_cycle <= measure_cycle + 7'd1;
        if (!done_ref)
          done_cleared <= 1'b1;
      end
      window <= measuring && next_state == state && !measure_start
                && measure_cycle >= 7'(WINDOW_START - 1)
                && measure_cycle < 7'(WINDOW_STOP - 1);
      if (count_ready)
        last_count <= measured_count;
    end
  end

  // Search decisions
  logic [1:0] bit_index;
  logic [3:0] result;
  logic       kept_any;
  logic [7:0] kept_count, rejected_count, chosen_count;

  function automatic logic [7:0] distance(input logic [7:0] count);
    distance = count > TARGET_COUNT ? count - TARGET_COUNT : TARGET_COUNT - count;
  endfunction

  wire [3:0] trial_band = result | (4'd1 << bit_index);
  wire       keep_bit = measured_count > TARGET_COUNT;
  wire [3:0] search_result = keep_bit ? trial_band : result;
  wire       search_kept = keep_bit || kept_any;
  wire       nearest_skip = kept_any && result == 4'd15;

  // NEAREST counts the next slower band against the band the search kept. When every trial was
  // too slow, band 0 was never counted, so it counts band 0 against band 1 instead.
  wire [3:0] nearest_band = !search_kept ? 4'd0
                          : search_result == 4'd15 ? 4'd15 : search_result + 4'd1;
  wire [3:0] fast_band = kept_any ? result : 4'd0;
  wire [3:0] slow_band = kept_any ? result + 4'd1 : 4'd1;
  wire [7:0] fast_count = kept_any ? kept_count : measured_count;
  wire [7:0] slow_count = kept_any ? measured_count : rejected_count;
  wire       take_slow = distance(slow_count) < distance(fast_count);

  wire verify_pass = distance(chosen_count) <= MISS_LIMIT;

  // Lock detector
  logic [6:0] quiet_cycles;
  logic [2:0] error_cycles;

  wire lock_reached = !pherr_seen && quiet_cycles == 7'(LOCK_CYCLES - 1);
  wire lock_lost = pherr_seen && error_cycles == 3'(LOSS_CYCLES - 1);

  // Next state
  always_comb begin
    next_state = state;
    case (state)
      OFF:      if (!power_down) next_state = BIAS;
      BIAS:
        if (timer == 7'(BIAS_CYCLES - 1)) begin
          if (manual) next_state = CLOSE;
          else next_state = SEARCH;
        end
      SEARCH:   if (count_ready && bit_index == 2'd0) next_state = NEAREST;
      NEAREST:  if (nearest_skip || count_ready) next_state = VERIFY;
      VERIFY:
        if (verify_pass) next_state = TRIM;
        else next_state = FAIL;
      TRIM:     next_state = CLOSE;
      CLOSE:    if (lock_reached) next_state = LOCKED;
      LOCKED:   if (lock_lost) next_state = CLOSE;
      FAIL:     next_state = FAIL;
      HANDOVER:
        if (timer == 7'(HANDOVER_CYCLES - 1)) begin
          if (power_down) next_state = OFF;
          else next_state = BIAS;
        end
      default:  next_state = OFF;
    endcase

    if (state != OFF && state != HANDOVER && (power_down || restart))
      next_state = HANDOVER;
  end

  assign measure_start = (next_state == SEARCH && (state != SEARCH || count_ready))
                         || (next_state == NEAREST && state != NEAREST);

  // Sequencer and outputs
  // HANDOVER keeps cal and pfd_en as the state it left had them, so they move only with pd and the
  // codes, four cycles after sel_vco fell.
  logic cal_fail, lost;

  wire closed = next_state == CLOSE || next_state == LOCKED;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      timer <= '0;
      pd <= 1'b1;
      cal <= 1'b1;
      pfd_en <= 1'b0;
      sel_vco <= 1'b0;
      locked <= 1'b0;
      band <= '0;
      trim <= 3'd3;
      ratio <= 4'd8;
      bit_index <= 2'd3;
      result <= '0;
      kept_any <= 1'b0;
      kept_count <= '0;
      rejected_count <= '0;
      chosen_count <= '0;
      quiet_cycles <= '0;
      error_cycles <= '0;
      cal_fail <= 1'b0;
      lost <= 1'b0;
    end else begin
      state <= next_state;
      timer <= next_state != state ? '0 : timer + 7'd1;

      // mode outputs, from the state on every cycle
      sel_vco <= next_state == LOCKED && !bypass;
      locked <= next_state == LOCKED;
      pd <= next_state == OFF;
      if (next_state != HANDOVER) begin
        cal <= !closed;
        pfd_en <= closed;
      end

      if (next_state != state) begin
        case (next_state)
          OFF: lost <= 1'b0;
          BIAS: begin
            band <= '0;
            ratio <= 4'(ratio_next - RATIO_MIN);
            cal_fail <= 1'b0;
            lost <= 1'b0;
          end
          SEARCH: begin
            bit_index <= 2'd3;
            result <= '0;
            kept_any <= 1'b0;
            band <= 4'b1000;
          end
          CLOSE: begin
            if (state == BIAS) begin
              band <= manual_band;
              trim <= manual_trim;
            end
            quiet_cycles <= '0;
            if (state == LOCKED)
              lost <= 1'b1;
          end
          LOCKED: begin
            error_cycles <= '0;
            lost <= 1'b0;
          end
          TRIM: trim <= band_trim(band);
          FAIL: cal_fail <= 1'b1;
          default: ;
        endcase
      end

      // search step
      if (state == SEARCH && count_ready && next_state != HANDOVER) begin
        result <= search_result;
        kept_any <= search_kept;
        if (keep_bit)
          kept_count <= measured_count;
        else
          rejected_count <= measured_count;
        if (bit_index != 2'd0) begin
          bit_index <= bit_index - 2'd1;
          band <= search_result | (4'd1 << (bit_index - 2'd1));
        end else begin
          band <= nearest_band;
        end
      end

      // nearest band
      if (state == NEAREST && next_state == VERIFY) begin
        if (nearest_skip) begin
          band <= result;
          chosen_count <= kept_count;
        end else begin
          band <= take_slow ? slow_band : fast_band;
          chosen_count <= take_slow ? slow_count : fast_count;
        end
      end

      // lock counters
      if (state == CLOSE)
        quiet_cycles <= pherr_seen ? '0 : quiet_cycles + 7'd1;
      if (state == LOCKED)
        error_cycles <= pherr_seen ? error_cycles + 3'd1 : 3'd0;
    end
  end

  // Registers
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      power_down <= 1'b0;
      bypass <= 1'b0;
      manual <= 1'b0;
      ratio_setting <= 5'd24;
      manual_band <= '0;
      manual_trim <= 3'd3;
      ratio_error <= 1'b0;
      lol_sticky <= 1'b0;
      drift_sticky <= 1'b0;
    end else begin
      if (write_enable && address == 3'd0) begin
        power_down <= write_data[0];
        bypass <= write_data[1];
        manual <= write_data[2];
      end
      if (ratio_write) begin
        if (ratio_valid)
          ratio_setting <= write_data[4:0];
        else
          ratio_error <= 1'b1;
      end else if (clear_write && write_data[2]) begin
        ratio_error <= 1'b0;
      end
      if (write_enable && address == 3'd2) begin
        manual_band <= write_data[3:0];
        manual_trim <= write_data[6:4];
      end

      if (state == LOCKED && next_state == CLOSE)
        lol_sticky <= 1'b1;
      else if (clear_write && write_data[0])
        lol_sticky <= 1'b0;

      if (drift_live)
        drift_sticky <= 1'b1;
      else if (clear_write && write_data[1])
        drift_sticky <= 1'b0;
    end
  end

  assign lol = lost;

  always_comb begin
    case (address)
      3'd0:    read_data = {5'd0, manual, bypass, power_down};
      3'd1:    read_data = {3'd0, ratio_setting};
      3'd2:    read_data = {1'b0, manual_trim, manual_band};
      3'd4:    read_data = {1'b0, ratio_error, cal_fail, locked, state};
      3'd5:    read_data = {1'b0, trim, band};
      3'd6:    read_data = {3'd0, vhi_seen, vlo_seen, drift_sticky, drift_live, lol_sticky};
      3'd7:    read_data = last_count;
      default: read_data = 8'd0;
    endcase
  end

endmodule
