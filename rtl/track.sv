// =============================================================================
// track.sv                       acquisition and weak-injection fine tracking
// =============================================================================

`timescale 1ns / 1ps

module track
  import nevquad_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,         // load start_code, acquire strong
  input  logic                 start_weak,    // load start_code, track weak
  input  logic [FINE_BITS-1:0] start_code,
  input  logic                 run,
  input  logic                 early,         // oscillator ahead, re-timed
  input  logic                 late,          // oscillator behind, re-timed
  input  logic                 slip,          // weak phase slipped (lock_det)
  input  logic                 locked,        // lock_det's lock
  output logic [FINE_BITS-1:0] fine,
  output logic                 step,          // the code moved last cycle
  output logic                 step_up,       // its direction
  output logic                 null_step,     // it reversed the step before
  output logic                 weak_mode,     // weak injection, locked-mode rules
  output logic                 probe_step,    // a centring step last cycle
  output logic                 centred,       // the code sits at the band's middle
  output logic [3:0]           width,         // codes read dead, as centred
  output logic [FINE_BITS-1:0] handover_code  // code at the hand-over to weak
);

  // ---- decisions --------------------------------------------------------------
  // An early oscillator runs fast, so it needs more capacitance: early steps
  // the fine code up and late steps it down. Inside the dead band the two
  // decisions disagree (early equals late).
  logic agree_up, dead;

  assign agree_up = early & ~late;
  assign dead     = ~(early ^ late);

  localparam logic [1:0] ACQUIRE_PERIOD = 2'd3;   // two codes a step, a step per 4 cycles
  localparam logic [4:0] HOLD_RUN       = 5'd16;  // a step per 16 agreeing cycles, net
  localparam logic [4:0] SETTLE_RUN     = 5'd8;   // 8 until the null is first seen
  localparam logic [1:0] FOUND_RUN      = 2'd3;   // 4 dead cycles in a row: the null
  localparam logic [1:0] BLANK_PERIODS  = 2'd3;   // periods not read after turn-on

  // centring after lock
  localparam logic [4:0] DWELL          = 5'd24;  // dead cycles in a row: inside, settled
  localparam logic [5:0] PROBE_RUN      = 6'd8;   // net cycles of one sign: past the edge
  localparam logic [5:0] RETURN_RUN     = 6'd32;  // net signed cycles at a code left inside
  localparam logic [2:0] WALK           = 3'd7;   // a step per 8 cycles over codes read dead
  localparam logic [3:0] REACH          = 4'd15;  // widest span measured, codes
  localparam logic [4:0] TRANSIT_TOP    = 5'd31;  // transit count, saturated

  typedef enum logic [1:0] {
    T_IDLE, T_ACQUIRE, T_WEAK
  } state_t;

  // C_SETTLE: dead run at the side's last code read dead, then a probe step
  // C_PROBE:  one code past it, watching for the sign or a dead run
  // C_WALK:   across codes read dead to the other side, or to the middle
  // C_FINAL:  dead run at the middle, then held
  typedef enum logic [2:0] {
    C_OFF, C_SETTLE, C_PROBE, C_WALK, C_FINAL
  } centre_t;

  state_t               state,       state_next;
  logic [1:0]           timer,       timer_next;
  logic                 stepped,     stepped_next;
  logic                 previous_up, previous_up_next;
  logic [1:0]           blanked,     blanked_next;    // turn-on periods passed
  logic [2:0]           votes_up,    votes_up_next;
  logic [2:0]           votes_down,  votes_down_next;
  logic signed [5:0]    tally,       tally_next;      // early less late, net
  logic [1:0]           dead_run,    dead_run_next;
  logic                 found,       found_next;
  logic                 last_up,     last_up_next;
  logic                 last_valid,  last_valid_next;
  logic [FINE_BITS-1:0] fine_next,   handover_next;
  logic                 step_now, step_now_up, null_now;

  centre_t              centre,        centre_next;
  logic [4:0]           quiet_run,     quiet_run_next;  // dead cycles in a row at this code
  logic [1:0]           sides,         sides_next;      // edges found
  logic                 probe_up,      probe_up_next;   // the side probed
  logic [FINE_BITS-1:0] low_code,      low_code_next;   // lowest code read dead
  logic [FINE_BITS-1:0] high_code,     high_code_next;  // highest code read dead
  logic [2:0]           walk_timer,    walk_timer_next;
  logic [FINE_BITS-1:0] walk_goal;
  logic                 side_ends,     sign_watch;
  logic signed [6:0]    probe_tally,   probe_tally_next; // past-edge sign less the other
  logic [4:0]           transit,       transit_next;    // dead cycles before the first sign
  logic                 signed_seen,   signed_seen_next;
  logic [4:0]           transit_up,    transit_up_next;
  logic [4:0]           transit_down,  transit_down_next;
  logic                 centred_next;
  logic [3:0]           width_next;
  logic                 probe_now,     probe_now_up;

  // ---- code arithmetic, held within the bank -------------------------------------
  function automatic logic [FINE_BITS-1:0] moved(input logic [FINE_BITS-1:0] code,
                                                 input logic up, input logic two);
    logic signed [FINE_BITS+1:0] value;
    value = $signed({2'b00, code}) + (up ? (two ? 10'sd2 : 10'sd1) : (two ? -10'sd2 : -10'sd1));
    if (value < 0)
      return '0;
    else if (value > $signed({2'b00, FINE_TOP}))
      return FINE_TOP;
    else
      return FINE_BITS'(value);
  endfunction

  // ---- acquire votes over one period ------------------------------------------------
  // The period's decision is the majority of its four cycles: it reads the
  // detuning's sign through a slipping phase, whose decisions dwell longer
  // on the side the oscillator runs to. A reversal counts only when no
  // decision of the period kept the old direction and three of four took
  // the new one; a mixed period holds the code.
  logic [2:0] total_up, total_down;
  logic       all_dead, period_up, period_tie, reversal, against;

  assign total_up   = votes_up   + {2'b00, ~dead &  agree_up};
  assign total_down = votes_down + {2'b00, ~dead & ~agree_up};
  assign all_dead   = (total_up == 3'd0) && (total_down == 3'd0);
  assign period_up  = total_up > total_down;
  assign period_tie = total_up == total_down;
  assign against    = stepped && (period_up != previous_up);
  assign reversal   = stepped && (previous_up ? (total_up == 3'd0 && total_down >= 3'd3)
                                              : (total_down == 3'd0 && total_up >= 3'd3));

  // ---- weak tally -----------------------------------------------------------------------
  logic signed [5:0] tally_moved, limit;

  assign tally_moved = tally + (agree_up ? 6'sd1 : -6'sd1);
  assign limit       = $signed({1'b0, found ? HOLD_RUN : SETTLE_RUN});

  // ---- centring signs ---------------------------------------------------------------
  // For the side probed, the past-edge sign is late above the band (probe
  // up) and early below it (probe down).
  logic                 past_edge, against_edge, span_full, span_wide;
  logic [FINE_BITS:0]   code_sum;
  logic [FINE_BITS-1:0] middle;

  assign past_edge    = !dead && (agree_up != probe_up);
  assign against_edge = !dead && (agree_up == probe_up);
  assign span_full    = (high_code - low_code) >= FINE_BITS'(REACH - 4'd1);
  assign span_wide    = (high_code - low_code) >= 8'd15;
  assign code_sum     = {1'b0, low_code} + {1'b0, high_code};
  // Between two middle codes: a probe that read its sign sooner stood
  // farther past its edge, so that edge lies nearer its last dead code and
  // the null leans the other way.
  assign middle       = code_sum[FINE_BITS:1]
                        + FINE_BITS'(code_sum[0] && (transit_down < transit_up));
  // after the first edge the other side's last dead code, then the middle
  assign walk_goal    = (sides == 2'd1) ? (probe_up ? high_code : low_code) : middle;

  // ---- next state -----------------------------------------------------------------
  always_comb begin
    state_next       = state;
    timer_next       = (timer == ACQUIRE_PERIOD) ? 2'd0 : timer + 2'd1;
    stepped_next     = stepped;
    previous_up_next = previous_up;
    blanked_next     = blanked;
    votes_up_next    = votes_up;
    votes_down_next  = votes_down;
    tally_next       = tally;
    dead_run_next    = dead_run;
    found_next       = found;
    last_up_next     = last_up;
    last_valid_next  = last_valid;
    fine_next        = fine;
    handover_next    = handover_code;
    step_now         = 1'b0;
    step_now_up      = 1'b0;
    null_now         = 1'b0;
    centre_next       = centre;
    quiet_run_next    = quiet_run;
    sides_next        = sides;
    side_ends         = 1'b0;
    sign_watch        = 1'b0;
    probe_up_next     = probe_up;
    low_code_next     = low_code;
    high_code_next    = high_code;
    walk_timer_next   = walk_timer;
    probe_tally_next  = probe_tally;
    transit_next      = transit;
    signed_seen_next  = signed_seen;
    transit_up_next   = transit_up;
    transit_down_next = transit_down;
    centred_next      = centred;
    width_next        = width;
    probe_now         = 1'b0;
    probe_now_up      = 1'b0;

    case (state)
      T_IDLE: timer_next = 2'd0;

      // Strong injection: two codes a step while the period's majority
      // agrees. The first three periods after turn-on are not read: the
      // phase is still pulled in from wherever it stood (from near the
      // unstable point that takes over 8 cycles at slow's f_L of 9.6 MHz),
      // and the decisions reach the tally two cycles late. The first
      // reversal hands over to weak injection one code back, between the
      // last two codes; a period read dead throughout hands over where it
      // stands.
      T_ACQUIRE: begin
        votes_up_next   = total_up;
        votes_down_next = total_down;
        if (timer == ACQUIRE_PERIOD) begin
          votes_up_next   = '0;
          votes_down_next = '0;
          if (blanked != BLANK_PERIODS)
            blanked_next  = blanked + 2'd1;
          if (blanked != BLANK_PERIODS) begin
            // turn-on: not read
          end else if (all_dead || reversal) begin
            state_next      = T_WEAK;
            found_next      = 1'b0;
            handover_next   = fine;
            tally_next      = '0;
            dead_run_next   = '0;
            last_valid_next = 1'b0;
            if (!all_dead) begin
              fine_next       = moved(fine, period_up, 1'b0);
              step_now        = 1'b1;
              step_now_up     = period_up;
              last_up_next    = period_up;
              last_valid_next = 1'b1;
            end
          end else if (!period_tie && !against) begin
            fine_next        = moved(fine, period_up, 1'b1);
            previous_up_next = period_up;
            stepped_next     = 1'b1;
          end
        end
      end

      // Weak injection, locked-mode rules: no step while the decisions
      // disagree; a step once early less late reaches 16 (8 until the null
      // is first seen after the hand-over), so that a slipping phase, whose
      // decisions turn between early and late, still walks toward the
      // null. The null is seen on 4 dead cycles in a row or on a step that
      // reverses the one before. A slip hands back to strong acquire.
      T_WEAK: if (slip) begin
        state_next      = T_ACQUIRE;
        timer_next      = 2'd0;
        stepped_next    = 1'b0;
        blanked_next    = '0;
        votes_up_next   = '0;
        votes_down_next = '0;
        centre_next     = C_OFF;
        centred_next    = 1'b0;
      end else begin
        timer_next = 2'd0;
        if (!dead)
          quiet_run_next = '0;
        else if (quiet_run != DWELL)
          quiet_run_next = quiet_run + 5'd1;

        if (centre == C_OFF) begin
          if (dead) begin
            if (dead_run == FOUND_RUN)
              found_next    = 1'b1;
            else
              dead_run_next = dead_run + 2'd1;
          end else begin
            dead_run_next = '0;
            if ((tally_moved >= limit) || (tally_moved <= -limit)) begin
              fine_next   = moved(fine, agree_up, 1'b0);
              step_now    = 1'b1;
              step_now_up = agree_up;
            end else begin
              tally_next = tally_moved;
            end
          end

          if (step_now) begin
            tally_next      = '0;
            null_now        = last_valid && (step_now_up != last_up);
            if (null_now)
              found_next    = 1'b1;
            last_up_next    = step_now_up;
            last_valid_next = 1'b1;
            // a tracking step leaves the middle
            centred_next    = 1'b0;
            width_next      = '0;
          end else if (locked && !centred && (quiet_run == DWELL)) begin
            // Centring: the code read dead and settled; find the last code
            // read dead on each side, the approach side first (where the
            // tracker stopped), then hold the middle.
            centre_next      = C_SETTLE;
            sides_next       = '0;
            probe_up_next    = last_valid ? !last_up : 1'b1;
            low_code_next    = fine;
            high_code_next   = fine;
            probe_tally_next = '0;
          end

        end else if (!locked) begin
          // lock fell: the tracker takes the code where it stands
          centre_next     = C_OFF;
          centred_next    = 1'b0;
          tally_next      = '0;
          last_valid_next = 1'b0;

        end else begin
          // Centring moves the code a code at a time and never more than
          // one code past the last code read dead; a code that reads a
          // sign is stepped back from at once.
          side_ends  = 1'b0;
          sign_watch = 1'b0;
          case (centre)
            // settled inside: one code out, past the side's last dead code
            C_SETTLE: begin
              sign_watch = 1'b1;
              if (quiet_run == DWELL) begin
                sign_watch = 1'b0;
                if (span_full) begin
                  // no edge within reach: the span's end stands as one
                  if (probe_up) transit_up_next   = TRANSIT_TOP;
                  else          transit_down_next = TRANSIT_TOP;
                  side_ends = 1'b1;
                end else begin
                  probe_now        = 1'b1;
                  probe_now_up     = probe_up;
                  centre_next      = C_PROBE;
                  probe_tally_next = '0;
                  transit_next     = '0;
                  signed_seen_next = 1'b0;
                end
              end
            end

            // one code out: the past-edge sign ends the side, a dead run
            // makes the code the side's last dead one, the other sign means
            // the band moved and the tracker takes over
            C_PROBE: begin
              if (!dead)
                signed_seen_next = 1'b1;
              else if (!signed_seen && (transit != TRANSIT_TOP))
                transit_next     = transit + 5'd1;
              if (past_edge)
                probe_tally_next = probe_tally + 7'sd1;
              else if (against_edge)
                probe_tally_next = probe_tally - 7'sd1;

              if (probe_tally_next >= $signed({1'b0, PROBE_RUN})) begin
                // past the edge: back to the last dead code
                probe_now    = 1'b1;
                probe_now_up = !probe_up;
                if (probe_up) transit_up_next   = transit;
                else          transit_down_next = transit;
                side_ends    = 1'b1;
              end else if (probe_tally_next <= -$signed({1'b0, PROBE_RUN})) begin
                centre_next     = C_OFF;
                centred_next    = 1'b0;
                tally_next      = '0;
                last_valid_next = 1'b0;
              end else if (quiet_run_next == DWELL) begin
                if (probe_up) high_code_next = fine;
                else          low_code_next  = fine;
                centre_next      = C_SETTLE;
                probe_tally_next = '0;
              end
            end

            // across codes read dead, a step per 8 cycles
            C_WALK: begin
              sign_watch      = 1'b1;
              walk_timer_next = walk_timer + 3'd1;
              if (walk_timer == WALK) begin
                if (fine != walk_goal) begin
                  probe_now    = 1'b1;
                  probe_now_up = walk_goal > fine;
                end else begin
                  if (sides == 2'd1) centre_next = C_SETTLE;
                  else               centre_next = C_FINAL;
                  probe_tally_next = '0;
                  sign_watch       = 1'b0;
                end
              end
            end

            // at the middle: held once it has read a dead run
            C_FINAL: begin
              sign_watch = 1'b1;
              if (quiet_run == DWELL) begin
                sign_watch      = 1'b0;
                centre_next     = C_OFF;
                centred_next    = 1'b1;
                width_next      = span_wide ? 4'd15 : 4'(high_code - low_code + 8'd1);
                tally_next      = '0;
                last_valid_next = 1'b0;
              end
            end

            default: centre_next = C_OFF;
          endcase

          // the side's edge is known: walk to the other side, or to the middle
          if (side_ends) begin
            sides_next       = sides + 2'd1;
            probe_up_next    = !probe_up;
            centre_next      = C_WALK;
            walk_timer_next  = '0;
            probe_tally_next = '0;
          end

          // A code left inside that reads one sign for 32 cycles, net, is
          // not inside: the centring ends with a step toward the band, and
          // the tracker holds the code from there.
          if (sign_watch && !dead) begin
            probe_tally_next = probe_tally + (agree_up ? 7'sd1 : -7'sd1);
            if ((probe_tally_next >= $signed({1'b0, RETURN_RUN}))
                || (probe_tally_next <= -$signed({1'b0, RETURN_RUN}))) begin
              probe_now       = 1'b1;
              probe_now_up    = agree_up;
              centre_next     = C_OFF;
              centred_next    = 1'b1;
              width_next      = '0;
              tally_next      = '0;
              last_valid_next = 1'b0;
            end
          end

          if (probe_now)
            fine_next = moved(fine, probe_now_up, 1'b0);
        end

        if (step_now || probe_now)
          quiet_run_next = '0;
      end

      default: state_next = T_IDLE;
    endcase

    if (!run)
      state_next = T_IDLE;

    if (!run || start || start_weak) begin
      centre_next     = C_OFF;
      centred_next    = 1'b0;
      width_next      = '0;
      quiet_run_next  = '0;
      probe_now       = 1'b0;
    end

    if (start || start_weak) begin
      state_next      = T_ACQUIRE;
      if (start_weak)
        state_next    = T_WEAK;
      fine_next       = (start_code > FINE_TOP) ? FINE_TOP : start_code;
      handover_next   = fine_next;
      timer_next      = 2'd0;
      stepped_next    = 1'b0;
      blanked_next    = '0;
      votes_up_next   = '0;
      votes_down_next = '0;
      tally_next      = '0;
      dead_run_next   = '0;
      found_next      = 1'b0;
      last_valid_next = 1'b0;
      step_now        = 1'b0;
      null_now        = 1'b0;
    end
  end

  // ---- registers ------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= T_IDLE;
      timer         <= 2'd0;
      stepped       <= 1'b0;
      previous_up   <= 1'b0;
      blanked       <= '0;
      votes_up      <= '0;
      votes_down    <= '0;
      tally         <= '0;
      dead_run      <= '0;
      found         <= 1'b0;
      last_up       <= 1'b0;
      last_valid    <= 1'b0;
      fine          <= FINE_MID;
      handover_code <= FINE_MID;
      step          <= 1'b0;
      step_up       <= 1'b0;
      null_step     <= 1'b0;
      centre        <= C_OFF;
      quiet_run     <= '0;
      sides         <= '0;
      probe_up      <= 1'b0;
      low_code      <= FINE_MID;
      high_code     <= FINE_MID;
      walk_timer    <= '0;
      probe_tally   <= '0;
      transit       <= '0;
      signed_seen   <= 1'b0;
      transit_up    <= '0;
      transit_down  <= '0;
      centred       <= 1'b0;
      width         <= '0;
      probe_step    <= 1'b0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      stepped       <= stepped_next;
      previous_up   <= previous_up_next;
      blanked       <= blanked_next;
      votes_up      <= votes_up_next;
      votes_down    <= votes_down_next;
      tally         <= tally_next;
      dead_run      <= dead_run_next;
      found         <= found_next;
      last_up       <= last_up_next;
      last_valid    <= last_valid_next;
      fine          <= fine_next;
      handover_code <= handover_next;
      step          <= step_now;
      step_up       <= step_now_up;
      null_step     <= null_now;
      centre        <= centre_next;
      quiet_run     <= quiet_run_next;
      sides         <= sides_next;
      probe_up      <= probe_up_next;
      low_code      <= low_code_next;
      high_code     <= high_code_next;
      walk_timer    <= walk_timer_next;
      probe_tally   <= probe_tally_next;
      transit       <= transit_next;
      signed_seen   <= signed_seen_next;
      transit_up    <= transit_up_next;
      transit_down  <= transit_down_next;
      centred       <= centred_next;
      width         <= width_next;
      probe_step    <= probe_now;
    end
  end

  assign weak_mode = (state == T_WEAK);

endmodule
