// =============================================================================
// band_search.sv                 coarse, band pick and fine frequency search
// =============================================================================

`timescale 1ns / 1ps

module band_search
  import nevquad_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,            // search mode
  input  logic                   start,          // begin a full search
  input  logic                   load_preset,    // coarse from the preset
  input  logic [COARSE_BITS-1:0] preset_coarse,
  input  logic [COUNT_BITS-1:0]  count,
  output logic [COARSE_BITS-1:0] coarse,
  output logic [FINE_BITS-1:0]   fine,
  output logic                   cnt_gate,
  output logic                   cnt_clr,
  output logic                   div_en,
  output logic                   busy,
  output logic                   done,
  output logic                   fail,
  output mode_t                  mode,
  output logic [COUNT_BITS-1:0]  last_count
);

  // ---- windows and targets ------------------------------------------------------
  // A window of W reference cycles holds 16 W oscillator cycles at the target.
  // The top three coarse bits count over Wc = 16; one count there reads
  // 50 MHz, so their result k may lie a few codes off. The rest of the
  // coarse search is a 4-bit search over Wc = 64 of the 16 codes from
  // k - 4 (held within the bank), which takes up such an error. The band
  // pick and the fine bits count over Wf = 128. The fine search ends on
  // one count over 2 Wf = 256 at its last trial code, and that count's
  // error from 4096 moves the code (below).
  localparam logic [4:0]            GATE_SHORT    = 5'd1;      // 2 logic cycles, W = 16
  localparam logic [4:0]            GATE_COARSE   = 5'd7;      // 8 logic cycles, W = 64
  localparam logic [4:0]            GATE_FINE     = 5'd15;     // 16 logic cycles, W = 128
  localparam logic [4:0]            GATE_LONG     = 5'd31;     // 32 logic cycles, W = 256
  localparam logic [4:0]            SETTLE_CYCLES = 5'd0;      // 1 cycle, codes settle, counter clear
  localparam logic [4:0]            WAIT_CYCLES   = 5'd0;      // 1 cycle, window close and ripple
  localparam logic [COUNT_BITS-1:0] TARGET_SHORT  = 13'd256;
  localparam logic [COUNT_BITS-1:0] TARGET_COARSE = 13'd1024;
  localparam logic [COUNT_BITS-1:0] TARGET_FINE   = 13'd2048;
  localparam logic [COUNT_BITS-1:0] TARGET_LONG   = 13'd4096;
  localparam logic [2:0]            SHORT_BITS    = 3'd3;      // bits 5 to 3 at W = 16
  localparam logic [COARSE_BITS-1:0] WIDE_BELOW   = 6'd4;      // the window starts k - 4
  localparam logic [COARSE_BITS-1:0] WIDE_TOP     = 6'd48;     // window base + 15 within the bank
  localparam logic [2:0]            FINE_FIRST    = 3'd6;      // fine bits 6 to 4, 6 from the pick
  localparam logic [2:0]            RECENTRE_FIRST = 3'd4;     // re-centre bit 4
  localparam logic [2:0]            MEASURE_BIT   = 3'd3;      // trial of bit 3 counted over 2 Wf
  localparam logic [FINE_BITS-1:0]  MARGIN_LOW    = 8'd16;      // tracking margin to a bank end
  localparam logic [FINE_BITS-1:0]  MARGIN_HIGH   = 8'd112;
  // The held code settles up to 4 codes from the search's end (the count's
  // error, the dead band and the centring's probe), so a code within 6 of
  // the margin moves to the next band when there is one.
  localparam logic [FINE_BITS-1:0]  KEEP_LOW      = 8'd22;
  localparam logic [FINE_BITS-1:0]  KEEP_HIGH     = 8'd106;
  localparam logic [FINE_BITS-1:0]  RECENTRE_HALF = 8'd16;     // half the 3-bit span
  localparam logic [FINE_BITS-1:0]  BASE_TOP      = 8'd96;     // base + 31 within the bank
  localparam int                    ERROR_BITS    = 9;         // pick errors held to +-255
  localparam int                    DELTA_LIMIT   = 15;        // 2 Wf count errors held to +-15

  // The 2 Wf count's error of one count is 3.125 MHz; the fine step falls
  // from about 0.81 MHz at code 0 to 0.70 at 64 and 0.60 at 128 across
  // 12.48 to 13.12 GHz at every corner, so a count is about 3.9, 4.5 or
  // 5.2 codes. Half codes a count, by the measured code's region:
  localparam logic [FINE_BITS-1:0]  REGION_LOW    = 8'd48;
  localparam logic [FINE_BITS-1:0]  REGION_HIGH   = 8'd80;
  localparam logic [3:0]            HALF_CODES_LOW  = 4'd8;
  localparam logic [3:0]            HALF_CODES_MID  = 4'd9;
  localparam logic [3:0]            HALF_CODES_HIGH = 4'd10;
  // Opening div8buf's gate raises the tank by 0.6 to 0.7 fine steps at tt
  // and slow with its pass and park pairs (osc bench's load shift), and
  // injection turns on with the gate shut, so the search ends one code
  // below the count's estimate.
  localparam logic signed [4:0]     TURN_ON_TRIM  = -5'sd1;

  typedef enum logic [2:0] {
    S_IDLE, S_SETTLE, S_GATE, S_WAIT, S_DECIDE, S_PREDICT, S_DONE, S_FAIL
  } state_t;

  typedef enum logic [2:0] {
    P_COARSE, P_WIDE, P_PICK_LOW, P_PICK_HIGH, P_FINE, P_RECENTRE
  } phase_t;

  state_t                        state,       state_next;
  phase_t                        phase,       phase_next;
  logic [2:0]                    bit_index,   bit_index_next;
  logic [4:0]                    timer,       timer_next;
  logic [COARSE_BITS-1:0]        coarse_next;
  logic [COARSE_BITS-1:0]        pair_low,    pair_low_next;
  logic [COARSE_BITS-1:0]        wide_base,   wide_base_next;
  logic [3:0]                    wide_offset, wide_offset_next;
  logic [3:0]                    wide_decided;
  logic [COARSE_BITS-1:0]        wide_end;
  logic [FINE_BITS-1:0]          base,        base_next;
  logic [6:0]                    offset,      offset_next;
  logic [COUNT_BITS-1:0]         last_count_next;
  logic signed [ERROR_BITS-1:0]  error_low,   error_low_next;
  logic signed [ERROR_BITS-1:0]  error_high,  error_high_next;

  // ---- count comparisons ------------------------------------------------------------
  logic                   short_window;
  logic [COUNT_BITS-1:0]  target;
  logic                   fast_coarse, fast_fine;
  logic signed [COUNT_BITS+1:0] error_wide;
  logic signed [ERROR_BITS-1:0] error_fine;

  assign short_window = (phase == P_COARSE);
  assign target       = short_window ? TARGET_SHORT : TARGET_COARSE;
  assign fast_coarse  = count > target;
  assign fast_fine    = count >= TARGET_FINE;   // ">=": the bin holds the target
  assign error_wide   = $signed({2'b00, count}) - $signed({2'b00, TARGET_FINE});

  always_comb begin
    if (error_wide > 15'sd255)       error_fine = 9'sd255;
    else if (error_wide < -15'sd255) error_fine = -9'sd255;
    else                             error_fine = ERROR_BITS'(error_wide);
  end

  // ---- wide coarse decision ------------------------------------------------------
  logic [1:0] wide_bit;

  assign wide_bit = bit_index[1:0];

  always_comb begin
    wide_decided = wide_offset;
    if (!fast_coarse)
      wide_decided[wide_bit] = 1'b0;
  end

  assign wide_end = wide_base + {2'b00, wide_decided};

  // ---- fine decision and the 2 Wf count's code ----------------------------------
  // The last window counts over 2 Wf at the trial code t = base + offset.
  // Its error from 4096, d (held to +-15), moves the code by d counts'
  // worth of codes, rounded: measured = t + floor((k d + 1) / 2) + trim,
  // k half codes a count, held within 0 to 128. A count over one window
  // reads its frequency to within one count either way, whatever the
  // earlier fine bits decided.
  logic [6:0]                     offset_decided;
  logic                           measuring;
  logic signed [COUNT_BITS+1:0]   error_long;
  logic signed [5:0]              delta;
  logic [3:0]                     half_codes;
  logic signed [10:0]             moved_half, measured_wide;
  logic [FINE_BITS-1:0]           trial_code, measured;

  always_comb begin
    offset_decided = offset;
    if (!fast_fine)
      offset_decided[bit_index] = 1'b0;
  end

  assign measuring  = ((phase == P_FINE) || (phase == P_RECENTRE)) && (bit_index == MEASURE_BIT);
  assign trial_code = base + {1'b0, offset};
  assign error_long = $signed({2'b00, count}) - $signed({2'b00, TARGET_LONG});

  always_comb begin
    if (error_long > DELTA_LIMIT)       delta = 6'sd15;
    else if (error_long < -DELTA_LIMIT) delta = -6'sd15;
    else                                delta = 6'(error_long);

    if (trial_code < REGION_LOW)       half_codes = HALF_CODES_LOW;
    else if (trial_code < REGION_HIGH) half_codes = HALF_CODES_MID;
    else                               half_codes = HALF_CODES_HIGH;

    moved_half    = 11'(delta) * $signed({7'd0, half_codes}) + 11'sd1;
    measured_wide = $signed({3'b000, trial_code}) + (moved_half >>> 1) + 11'(TURN_ON_TRIM);
    if (measured_wide < 0)
      measured = '0;
    else if (measured_wide > $signed({3'b000, FINE_TOP}))
      measured = FINE_TOP;
    else
      measured = FINE_BITS'(measured_wide);
  end

  // ---- re-centre: band and prediction ------------------------------------------
  // The band pick counted bands p and p + 1 at fine mid; their errors from
  // the target, with the fine search's end code in the chosen band b, give
  // the fine code where the next band b' meets the target:
  //   predicted = 64 + |end - 64| x error(b') / |error(b)|, by sign of error(b').
  // A band beyond the pair takes the pair's error step once more.
  logic                          want_up, keep_ok, margin_ok, at_end;
  logic [COARSE_BITS-1:0]        next_band;
  logic signed [ERROR_BITS-1:0]  error_here, error_next;
  logic signed [ERROR_BITS+1:0]  error_extrapolated;
  logic                          next_negative;
  logic [ERROR_BITS-2:0]         magnitude_next, magnitude_here, magnitude_fine, magnitude_low;
  logic [6:0]                    distance;
  logic [13:0]                   numerator;
  logic [ERROR_BITS-2:0]         denominator;

  assign want_up   = measured > KEEP_HIGH;
  assign keep_ok   = (measured >= KEEP_LOW) && (measured <= KEEP_HIGH);
  assign margin_ok = (measured >= MARGIN_LOW) && (measured <= MARGIN_HIGH);
  assign at_end    = want_up ? (coarse == COARSE_TOP) : (coarse == '0);
  assign next_band = want_up ? coarse + 6'd1 : coarse - 6'd1;

  always_comb begin
    error_here = (coarse == pair_low) ? error_low : error_high;
    if (next_band == pair_low)
      error_extrapolated = 11'(error_low);
    else if (next_band == pair_low + 6'd1)
      error_extrapolated = 11'(error_high);
    else if (want_up)
      error_extrapolated = 11'sd2 * 11'(error_high) - 11'(error_low);
    else
      error_extrapolated = 11'sd2 * 11'(error_low) - 11'(error_high);
    if (error_extrapolated > 11'sd255)       error_next = 9'sd255;
    else if (error_extrapolated < -11'sd255) error_next = -9'sd255;
    else                                     error_next = ERROR_BITS'(error_extrapolated);
  end

  assign next_negative  = error_next < 0;
  assign magnitude_next = next_negative ? 8'(-error_next) : 8'(error_next);
  assign magnitude_here = (error_here < 0) ? 8'(-error_here) : 8'(error_here);
  assign magnitude_fine = (error_fine < 0) ? 8'(-error_fine) : 8'(error_fine);
  assign magnitude_low  = (error_low < 0) ? 8'(-error_low) : 8'(error_low);
  assign distance       = (measured > FINE_MID) ? 7'(measured - FINE_MID) : 7'(FINE_MID - measured);
  assign numerator      = 14'(distance) * 14'(magnitude_next);
  assign denominator    = (magnitude_here == '0) ? 8'd1 : magnitude_here;

  // restoring division, one quotient bit a cycle, 6 down to 0
  logic [13:0] remainder,  remainder_next;
  logic [14:0] divisor,    divisor_next;
  logic [6:0]  quotient,   quotient_next;
  logic        saturated,  saturated_next;
  logic        prediction_low, prediction_low_next;
  logic [2:0]  divide_bit, divide_bit_next;
  logic        pick_fast, low_negative;

  assign low_negative = error_low < 0;

  logic signed [FINE_BITS+1:0] predicted, predicted_base;
  logic [6:0]                  quotient_final;

  assign quotient_final = saturated ? 7'd127 : quotient_next;
  assign predicted      = prediction_low ? $signed({2'b00, FINE_MID}) - $signed({3'b000, quotient_final})
                                         : $signed({2'b00, FINE_MID}) + $signed({3'b000, quotient_final});
  assign predicted_base = predicted - $signed({2'b00, RECENTRE_HALF});

  // ---- next state -------------------------------------------------------------------
  always_comb begin
    state_next          = state;
    phase_next          = phase;
    bit_index_next      = bit_index;
    timer_next          = timer;
    coarse_next         = coarse;
    pair_low_next       = pair_low;
    wide_base_next      = wide_base;
    wide_offset_next    = wide_offset;
    base_next           = base;
    offset_next         = offset;
    last_count_next     = last_count;
    error_low_next      = error_low;
    error_high_next     = error_high;
    remainder_next      = remainder;
    divisor_next        = divisor;
    quotient_next       = quotient;
    saturated_next      = saturated;
    prediction_low_next = prediction_low;
    divide_bit_next     = divide_bit;
    pick_fast           = 1'b0;

    case (state)
      S_IDLE, S_DONE, S_FAIL: begin
        if (load_preset)
          coarse_next = preset_coarse;
      end

      S_SETTLE: begin
        if (timer == 5'd0) begin
          state_next = S_GATE;
          if (phase == P_WIDE)     timer_next = GATE_COARSE;
          else if (short_window)   timer_next = GATE_SHORT;
          else if (measuring)      timer_next = GATE_LONG;
          else                     timer_next = GATE_FINE;
        end else begin
          timer_next = timer - 5'd1;
        end
      end

      S_GATE: begin
        if (timer == 5'd0) begin
          state_next = S_WAIT;
          timer_next = WAIT_CYCLES;
        end else begin
          timer_next = timer - 5'd1;
        end
      end

      S_WAIT: begin
        if (timer == 5'd0)
          state_next = S_DECIDE;
        else
          timer_next = timer - 5'd1;
      end

      S_DECIDE: begin
        last_count_next = count;
        state_next      = S_SETTLE;
        timer_next      = SETTLE_CYCLES;

        case (phase)
          // bits 5 to 3 at Wc = 16, fine at mid
          P_COARSE: begin
            if (!fast_coarse)
              coarse_next[bit_index] = 1'b0;
            if (bit_index == SHORT_BITS) begin
              if (coarse_next < WIDE_BELOW)
                wide_base_next = '0;
              else if (coarse_next - WIDE_BELOW > WIDE_TOP)
                wide_base_next = WIDE_TOP;
              else
                wide_base_next = coarse_next - WIDE_BELOW;
              wide_offset_next = 4'b1000;
              coarse_next      = wide_base_next + 6'd8;
              bit_index_next   = 3'd3;
              phase_next       = P_WIDE;
            end else begin
              bit_index_next             = bit_index - 3'd1;
              coarse_next[bit_index - 1] = 1'b1;
            end
          end

          // 4 bits at Wc = 64 over the window
          P_WIDE: begin
            wide_offset_next = wide_decided;
            if (bit_index == 3'd0) begin
              // band pick counts p and p + 1; at the top code, 62 and 63
              pair_low_next = (wide_end == COARSE_TOP) ? COARSE_TOP - 6'd1 : wide_end;
              coarse_next   = pair_low_next;
              phase_next    = P_PICK_LOW;
            end else begin
              bit_index_next                   = bit_index - 3'd1;
              wide_offset_next[bit_index - 1]  = 1'b1;
              coarse_next                      = wide_base + {2'b00, wide_offset_next};
            end
          end

          // codes p and p + 1 at Wf, keep the nearer
          P_PICK_LOW: begin
            error_low_next = error_fine;
            coarse_next    = pair_low + 6'd1;
            phase_next     = P_PICK_HIGH;
          end

          // The kept band's count at fine 64 is the fine search's first
          // trial (bit 6): it decides that bit, and the search counts bit 5
          // next.
          P_PICK_HIGH: begin
            error_high_next = error_fine;
            if (!(magnitude_fine < magnitude_low)) begin
              coarse_next = pair_low;
              pick_fast   = !low_negative;
            end else begin
              pick_fast   = fast_fine;
            end
            phase_next     = P_FINE;
            base_next      = '0;
            offset_next    = {pick_fast, 6'b100000};
            bit_index_next = FINE_FIRST - 3'd1;
          end

          // fine bits 6 to 4, or re-centre bit 4, then the 2 Wf count at
          // bit 3's trial code, which sets the code
          P_FINE, P_RECENTRE: begin
            if (!measuring) begin
              offset_next                 = offset_decided;
              bit_index_next              = bit_index - 3'd1;
              offset_next[bit_index - 1]  = 1'b1;
            end else if (phase == P_RECENTRE || keep_ok) begin
              // one re-centre at most, never a second full search
              base_next   = measured;
              offset_next = '0;
              state_next  = S_DONE;
            end else if (at_end) begin
              // no band beyond: kept within the margin, otherwise cal fail
              base_next   = measured;
              offset_next = '0;
              if (margin_ok) state_next = S_DONE;
              else           state_next = S_FAIL;
            end else begin
              // step coarse toward that end and predict the code there
              coarse_next         = next_band;
              remainder_next      = numerator;
              divisor_next        = {1'b0, denominator, 6'd0};
              quotient_next       = '0;
              saturated_next      = {1'b0, numerator} >= {denominator, 7'd0};
              prediction_low_next = next_negative;
              divide_bit_next     = 3'd6;
              phase_next          = P_RECENTRE;
              state_next          = S_PREDICT;
            end
          end

          default: ;
        endcase
      end

      // seven cycles; then bit 4 spans the prediction +-16
      S_PREDICT: begin
        if (remainder >= 14'(divisor)) begin
          remainder_next            = remainder - 14'(divisor);
          quotient_next[divide_bit] = 1'b1;
        end
        divisor_next    = divisor >> 1;
        divide_bit_next = divide_bit - 3'd1;
        if (divide_bit == 3'd0) begin
          if (predicted_base < 0)
            base_next = '0;
          else if (predicted_base > $signed({2'b00, BASE_TOP}))
            base_next = BASE_TOP;
          else
            base_next = FINE_BITS'(predicted_base);
          offset_next    = 7'd16;
          bit_index_next = RECENTRE_FIRST;
          state_next     = S_SETTLE;
          timer_next     = SETTLE_CYCLES;
        end
      end

      default: state_next = S_IDLE;
    endcase

    if (!run)
      state_next = S_IDLE;

    // a start request overrides any state
    if (start) begin
      state_next     = S_SETTLE;
      phase_next     = P_COARSE;
      bit_index_next = 3'd5;
      timer_next     = SETTLE_CYCLES;
      coarse_next    = 6'b100000;
      base_next      = FINE_MID;
      offset_next    = '0;
    end
  end

  // ---- registers ------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_IDLE;
      phase          <= P_COARSE;
      bit_index      <= 3'd0;
      timer          <= 5'd0;
      coarse         <= COARSE_MID;
      pair_low       <= COARSE_MID;
      wide_base      <= '0;
      wide_offset    <= '0;
      base           <= FINE_MID;
      offset         <= '0;
      fine           <= FINE_MID;
      error_low      <= '0;
      error_high     <= '0;
      last_count     <= '0;
      remainder      <= '0;
      divisor        <= '0;
      quotient       <= '0;
      saturated      <= 1'b0;
      prediction_low <= 1'b0;
      divide_bit     <= 3'd0;
      cnt_gate       <= 1'b0;
      cnt_clr        <= 1'b1;
      div_en         <= 1'b0;
    end else begin
      state          <= state_next;
      phase          <= phase_next;
      bit_index      <= bit_index_next;
      timer          <= timer_next;
      coarse         <= coarse_next;
      pair_low       <= pair_low_next;
      wide_base      <= wide_base_next;
      wide_offset    <= wide_offset_next;
      base           <= base_next;
      offset         <= offset_next;
      fine           <= base_next + {1'b0, offset_next};
      error_low      <= error_low_next;
      error_high     <= error_high_next;
      last_count     <= last_count_next;
      remainder      <= remainder_next;
      divisor        <= divisor_next;
      quotient       <= quotient_next;
      saturated      <= saturated_next;
      prediction_low <= prediction_low_next;
      divide_bit     <= divide_bit_next;
      cnt_gate       <= (state_next == S_GATE);
      cnt_clr        <= (state_next != S_GATE) && (state_next != S_WAIT)
                        && (state_next != S_DECIDE);
      div_en         <= (state_next == S_SETTLE) || (state_next == S_GATE)
                        || (state_next == S_WAIT) || (state_next == S_DECIDE);
    end
  end

  // ---- status ---------------------------------------------------------------------
  assign busy = (state != S_IDLE) && (state != S_DONE) && (state != S_FAIL);
  assign done = (state == S_DONE);
  assign fail = (state == S_FAIL);

  always_comb begin
    case (phase)
      P_COARSE, P_WIDE:      mode = MODE_COARSE;
      P_FINE, P_RECENTRE:    mode = MODE_FINE;
      default:               mode = MODE_PICK;
    endcase
  end

endmodule
