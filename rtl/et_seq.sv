// Sequencer of the DLL: band search, lock detection, standby and recovery.
module et_seq (
  input  logic       clk,
  input  logic       rst_n,

  // control fields, synchronised
  input  logic       enable,
  input  logic       standby,
  input  logic       standby_first,   // first synchroniser stage of standby
  input  logic       auto_relock,
  input  logic       override,
  input  logic [1:0] override_band,
  input  logic [3:0] lock_count,
  input  logic [3:0] wake_lock_count,
  input  logic [3:0] unlock_count,

  // analog status, synchronised
  input  logic       early,
  input  logic       inwin,
  input  logic       harmonic,
  input  logic       ref_ok,
  input  logic       ref_lost,        // reference loss latch

  output logic [1:0] band,
  output logic       start,
  output logic       preset,
  output logic       pump_en,
  output logic       bias_en,
  output logic       lock,
  output logic       cal_fail,
  output logic       armed,           // lets ref_ok low set the loss latch
  output logic       clear_ref_lost,
  output logic [3:0] state,
  output logic [7:0] loss_count
);

  // STATES
  localparam logic [3:0] RESET   = 4'd0;
  localparam logic [3:0] PRESET  = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] CLOSE   = 4'd3;
  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCKED  = 4'd5;
  localparam logic [3:0] STANDBY = 4'd6;
  localparam logic [3:0] WAKE    = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  // TIMING IN LOGIC CYCLES
  localparam logic [5:0] PRESET_LAST  = 6'd7;    // vctrl settles to vmid
  localparam logic [5:0] TRIAL_RISE   = 6'd2;    // start low for two cycles
  localparam logic [5:0] TRIAL_LAST   = 6'd5;    // then high for four, early read
  localparam logic [5:0] CLOSE_LAST   = 6'd2;
  localparam logic [5:0] DROPPED      = 6'd2;
  localparam logic [5:0] ACQUIRE_LAST = 6'd31;

  logic [3:0] state_q, state_d;
  logic [5:0] timer_q, timer_d;
  logic [1:0] band_q, band_d;
  logic       step_q, step_d;          // second trial of the search
  logic [3:0] good_q, good_d;
  logic [3:0] miss_q, miss_d;
  logic       keep_q, keep_d;          // close in band_q without a search
  logic       rescue_q, rescue_d;      // one full search left after a failed acquire
  logic       adjacent_q, adjacent_d;  // adjacent band already tried
  logic       woken_q, woken_d;
  logic [7:0] loss_q, loss_d;

  logic       start_q, pump_q, bias_q, preset_q, lock_q, fail_q, armed_q;
  logic       want_start, want_pump, want_bias, want_preset;
  logic       parked;
  logic [3:0] lock_target, unlock_target;
  logic       good_sample;

  assign parked        = (state_q == STANDBY) && !bias_q;
  assign lock_target   = woken_q ? ((wake_lock_count == 4'd0) ? 4'd1 : wake_lock_count)
                                 : ((lock_count == 4'd0) ? 4'd1 : lock_count);
  assign unlock_target = (unlock_count == 4'd0) ? 4'd1 : unlock_count;
  assign good_sample   = inwin && !harmonic;

  // NEXT STATE
  always_comb begin
    state_d    = state_q;
    timer_d    = (timer_q == 6'h3f) ? timer_q : timer_q + 6'd1;
    band_d     = band_q;
    step_d     = step_q;
    good_d     = good_q;
    miss_d     = miss_q;
    keep_d     = keep_q;
    rescue_d   = rescue_q;
    adjacent_d = adjacent_q;
    woken_d    = woken_q;
    loss_d     = loss_q;

    if (!enable) begin
      state_d = RESET;

    end else if (ref_lost && (state_q == SEARCH || state_q == CLOSE ||
                              state_q == ACQUIRE || state_q == LOCKED)) begin
      // restart at vmid, keeping the band once the search has chosen it
      state_d  = PRESET;
      woken_d  = 1'b0;
      if (state_q == SEARCH) begin
        keep_d = override;
      end else begin
        keep_d   = 1'b1;
        rescue_d = 1'b1;
      end
      if (state_q == LOCKED && loss_q != 8'hff) loss_d = loss_q + 8'd1;

    end else begin
      case (state_q)
        RESET: begin
          state_d    = PRESET;
          band_d     = override ? override_band : 2'd0;
          keep_d     = override;
          rescue_d   = 1'b0;
          adjacent_d = 1'b0;
          woken_d    = 1'b0;
        end

        PRESET: begin
          if (timer_q >= PRESET_LAST && ref_ok && !ref_lost) begin
            if (keep_q) begin
              state_d = CLOSE;
            end else begin
              state_d = SEARCH;
              band_d  = 2'b10;
              step_d  = 1'b0;
            end
          end
        end

        // binary search for the slowest band that reads early at vmid
        SEARCH: begin
          if (timer_q == TRIAL_LAST) begin
            timer_d = 6'd0;
            if (!step_q) begin
              band_d = early ? 2'b11 : 2'b01;
              step_d = 1'b1;
            end else begin
              band_d  = early ? band_q : (band_q & 2'b10);
              state_d = CLOSE;
            end
          end
        end

        CLOSE: begin
          if (timer_q == CLOSE_LAST) state_d = ACQUIRE;
        end

        ACQUIRE: begin
          if (standby) begin
            state_d = STANDBY;
          end else begin
            if (timer_q >= DROPPED) begin
              if (good_sample) begin
                good_d = good_q + 4'd1;
                if (good_d >= lock_target) state_d = LOCKED;
              end else begin
                good_d = 4'd0;
              end
            end

            if (state_d == ACQUIRE && timer_q == ACQUIRE_LAST) begin
              woken_d = 1'b0;
              if (rescue_q) begin
                // full search, or a restart from vmid in the override band
                state_d    = PRESET;
                band_d     = override ? override_band : band_q;
                keep_d     = override;
                rescue_d   = 1'b0;
                adjacent_d = 1'b0;
              end else if (override) begin
                state_d = FAIL;
              end else if (!adjacent_q && early && band_q != 2'd3) begin
                state_d    = PRESET;
                band_d     = band_q + 2'd1;
                keep_d     = 1'b1;
                adjacent_d = 1'b1;
              end else if (!adjacent_q && !early && band_q != 2'd0) begin
                state_d    = PRESET;
                band_d     = band_q - 2'd1;
                keep_d     = 1'b1;
                adjacent_d = 1'b1;
              end else begin
                state_d = FAIL;
              end
            end
          end
        end

        LOCKED: begin
          if (standby) begin
            state_d = STANDBY;
          end else begin
            if (harmonic) begin
              state_d = auto_relock ? PRESET : ACQUIRE;
            end else if (!inwin) begin
              miss_d = miss_q + 4'd1;
              if (miss_d >= unlock_target) state_d = auto_relock ? PRESET : ACQUIRE;
            end else begin
              miss_d = 4'd0;
            end

            if (state_d != LOCKED) begin
              if (loss_q != 8'hff) loss_d = loss_q + 8'd1;
              if (state_d == PRESET) begin
                band_d = override ? override_band : band_q;
                keep_d = override;
              end
            end
          end
        end

        STANDBY: begin
          if (parked && !standby) begin
            state_d  = WAKE;
            woken_d  = 1'b1;
            rescue_d = 1'b1;
          end
        end

        WAKE: state_d = ACQUIRE;

        FAIL: state_d = FAIL;

        default: state_d = RESET;
      endcase
    end

    if (state_d != state_q) begin
      timer_d = 6'd0;
      good_d  = 4'd0;
      miss_d  = 4'd0;
    end
    if (state_d == LOCKED) begin
      rescue_d   = 1'b0;
      adjacent_d = 1'b0;
      woken_d    = 1'b0;
    end
  end

  // WANTED OUTPUTS FOR THE NEXT STATE
  always_comb begin
    want_bias   = (state_d == PRESET) || (state_d == SEARCH) || (state_d == CLOSE) ||
                  (state_d == ACQUIRE) || (state_d == LOCKED) || (state_d == WAKE);
    want_preset = (state_d == PRESET) || (state_d == SEARCH);
    want_start  = ((state_d == SEARCH || state_d == CLOSE) && timer_d >= TRIAL_RISE) ||
                  (state_d == ACQUIRE) || (state_d == LOCKED) || (state_d == WAKE);
    want_pump   = (state_d == ACQUIRE) || (state_d == LOCKED);
  end

  // REGISTERS
  // The order of the analog controls is kept here for every transition:
  // bias, start, pump on the way up and pump, start, one cycle, bias on the way down.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q    <= RESET;
      timer_q    <= 6'd0;
      band_q     <= 2'd0;
      step_q     <= 1'b0;
      good_q     <= 4'd0;
      miss_q     <= 4'd0;
      keep_q     <= 1'b0;
      rescue_q   <= 1'b0;
      adjacent_q <= 1'b0;
      woken_q    <= 1'b0;
      loss_q     <= 8'd0;
      start_q    <= 1'b0;
      pump_q     <= 1'b0;
      bias_q     <= 1'b0;
      preset_q   <= 1'b0;
      lock_q     <= 1'b0;
      fail_q     <= 1'b0;
      armed_q    <= 1'b0;
    end else begin
      state_q    <= state_d;
      timer_q    <= timer_d;
      band_q     <= band_d;
      step_q     <= step_d;
      good_q     <= good_d;
      miss_q     <= miss_d;
      keep_q     <= keep_d;
      rescue_q   <= rescue_d;
      adjacent_q <= adjacent_d;
      woken_q    <= woken_d;
      loss_q     <= loss_d;
      pump_q     <= want_pump && start_q;
      start_q    <= want_start ? bias_en : (start_q && pump_q);
      bias_q     <= want_bias || (bias_q && start_q);
      preset_q   <= want_preset;
      lock_q     <= (state_d == LOCKED);
      fail_q     <= (state_d == FAIL);
      armed_q    <= want_bias && bias_q && ref_ok && (state_d != WAKE);
    end
  end

  // OUTPUTS
  // bias_en leaves standby from the first synchroniser stage, so the bias
  // settles while the request crosses the second.
  assign bias_en        = bias_q || (state_q == STANDBY && !standby_first);
  assign band           = band_q;
  assign start          = start_q;
  assign preset         = preset_q;
  assign pump_en        = pump_q;
  assign lock           = lock_q;
  assign cal_fail       = fail_q;
  assign armed          = armed_q;
  assign clear_ref_lost = (state_q == RESET || state_q == PRESET) && !start_q && !pump_q;
  assign state          = state_q;
  assign loss_count     = loss_q;

endmodule
