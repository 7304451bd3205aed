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
  output logic [FINE_BITS-1:0] fine,
  output logic                 step,          // the code moved last cycle
  output logic                 step_up,       // its direction
  output logic                 null_step,     // it reversed the step before
  output logic                 weak_mode,     // weak injection, locked-mode rules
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
  localparam logic [1:0] BLANK_PERIODS  = 2'd2;   // periods not read after turn-on

  typedef enum logic [1:0] {
    T_IDLE, T_ACQUIRE, T_WEAK
  } state_t;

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

    case (state)
      T_IDLE: timer_next = 2'd0;

      // Strong injection: two codes a step while the period's majority
      // agrees. The first two periods after turn-on are not read: the
      // phase is still pulled in from wherever it stood, and the decisions
      // reach the tally two cycles late. The first reversal hands
      // over to weak injection one code back, between the last two codes;
      // a period read dead throughout hands over where it stands.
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
      end else begin
        timer_next = 2'd0;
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
        end
      end

      default: state_next = T_IDLE;
    endcase

    if (!run)
      state_next = T_IDLE;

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
    end
  end

  assign weak_mode = (state == T_WEAK);

endmodule
