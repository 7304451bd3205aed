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
  output logic [FINE_BITS-1:0] fine,
  output logic                 step,          // the code moved last cycle
  output logic                 step_up,       // its direction
  output logic                 null_step,     // it reversed between adjacent codes
  output logic                 weak_mode,     // weak injection, locked-mode rules
  output logic [3:0]           width,         // dead band width in codes, as measured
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
  localparam logic [3:0] HOLD_RUN       = 4'd15;  // one step after 16 cycles of agreement
  localparam logic [3:0] SETTLE_RUN     = 4'd7;   // 8 cycles until the null is first seen
  localparam logic [2:0] DWELL          = 3'd7;   // 8 dead cycles before each extra code
  localparam logic [3:0] WIDTH_START    = 4'd2;   // assumed at hand-over: 1 extra code

  typedef enum logic [1:0] {
    T_IDLE, T_ACQUIRE, T_WEAK
  } state_t;

  state_t               state,        state_next;
  logic [1:0]           timer,        timer_next;
  logic                 stepped,      stepped_next;
  logic                 previous_up,  previous_up_next;
  logic [3:0]           run_count,    run_count_next;
  logic                 run_up,       run_up_next;
  logic                 last_up,      last_up_next;
  logic                 last_valid,   last_valid_next;
  logic                 dead_since,   dead_since_next;
  logic                 outside,      outside_next;
  logic                 found,        found_next;
  logic                 entering_up,  entering_up_next;
  logic                 extra_active, extra_active_next;
  logic [2:0]           extra_left,   extra_left_next;
  logic [2:0]           dwell,        dwell_next;
  logic [3:0]           dead_codes,   dead_codes_next;
  logic [3:0]           width_next;
  logic [FINE_BITS-1:0] fine_next,    handover_next;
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

  logic [2:0] half_width;
  assign half_width = width[3:1];

  // ---- next state -----------------------------------------------------------------
  always_comb begin
    state_next        = state;
    timer_next        = (timer == ACQUIRE_PERIOD) ? 2'd0 : timer + 2'd1;
    stepped_next      = stepped;
    previous_up_next  = previous_up;
    run_count_next    = run_count;
    run_up_next       = run_up;
    last_up_next      = last_up;
    last_valid_next   = last_valid;
    dead_since_next   = dead_since;
    outside_next      = outside;
    found_next        = found;
    entering_up_next  = entering_up;
    extra_active_next = extra_active;
    extra_left_next   = extra_left;
    dwell_next        = dwell;
    dead_codes_next   = dead_codes;
    width_next        = width;
    fine_next         = fine;
    handover_next     = handover_code;
    step_now          = 1'b0;
    step_now_up       = 1'b0;
    null_now          = 1'b0;

    case (state)
      T_IDLE: timer_next = 2'd0;

      // Strong injection: two codes a step while the decisions agree. The
      // first reversal hands over to weak injection one code back, between
      // the last two codes; a dead decision hands over where it stands.
      T_ACQUIRE: if (timer == ACQUIRE_PERIOD) begin
        if (dead || (stepped && (agree_up != previous_up))) begin
          state_next        = T_WEAK;
          found_next        = 1'b0;
          handover_next     = fine;
          width_next        = WIDTH_START;
          run_count_next    = '0;
          extra_active_next = 1'b0;
          dead_since_next   = 1'b0;
          last_valid_next   = 1'b0;
          outside_next      = 1'b0;
          if (!dead) begin
            fine_next        = moved(fine, agree_up, 1'b0);
            step_now         = 1'b1;
            step_now_up      = agree_up;
            last_up_next     = agree_up;
            last_valid_next  = 1'b1;
            outside_next     = 1'b1;
            entering_up_next = agree_up;
          end
        end else begin
          fine_next        = moved(fine, agree_up, 1'b1);
          previous_up_next = agree_up;
          stepped_next     = 1'b1;
        end
      end

      // Weak injection, locked-mode rules: no step while the decisions
      // disagree; one step after 16 cycles of agreement (8 until the null
      // is first seen after the hand-over); on re-entering the dead band, up
      // to half its width more, a code at a time and only while the
      // decisions stay dead, which measures the width again.
      T_WEAK: begin
        timer_next = 2'd0;
        if (dead) begin
          run_count_next  = '0;
          dead_since_next = 1'b1;
          if (outside) begin
            outside_next      = 1'b0;
            extra_left_next   = half_width;
            extra_active_next = (half_width != 3'd0);
            dwell_next        = '0;
            dead_codes_next   = '0;
          end else if (extra_active) begin
            if (dwell != DWELL) begin
              dwell_next = dwell + 3'd1;
            end else begin
              dwell_next      = '0;
              dead_codes_next = dead_codes + 4'd1;
              if (extra_left == 3'd0) begin
                // every extra code dead: the band may be wider, try twice
                extra_active_next = 1'b0;
                width_next        = (dead_codes > 4'd6) ? 4'd15 : (dead_codes + 4'd1) << 1;
              end else begin
                extra_left_next = extra_left - 3'd1;
                fine_next       = moved(fine, entering_up, 1'b0);
                step_now        = 1'b1;
                step_now_up     = entering_up;
              end
            end
          end
        end else begin
          if (extra_active) begin
            extra_active_next = 1'b0;
            width_next        = (dead_codes == '0) ? 4'd1 : dead_codes;
          end
          if ((run_count != '0) && (run_up == agree_up)) begin
            if (run_count == (found ? HOLD_RUN : SETTLE_RUN)) begin
              run_count_next   = '0;
              fine_next        = moved(fine, agree_up, 1'b0);
              step_now         = 1'b1;
              step_now_up      = agree_up;
              outside_next     = 1'b1;
              entering_up_next = agree_up;
            end else begin
              run_count_next = run_count + 4'd1;
            end
          end else begin
            run_up_next    = agree_up;
            run_count_next = 4'd1;
          end
        end

        // A step that reverses the one before between adjacent codes, with
        // no dead cycle between them, is the null seen (a dead band narrower
        // than one code).
        if (dead)
          found_next = 1'b1;
        if (step_now) begin
          null_now        = last_valid && (step_now_up != last_up) && !dead_since;
          if (null_now)
            found_next = 1'b1;
          last_up_next    = step_now_up;
          last_valid_next = 1'b1;
          dead_since_next = 1'b0;
        end
      end

      default: state_next = T_IDLE;
    endcase

    if (!run)
      state_next = T_IDLE;

    if (start || start_weak) begin
      state_next        = T_ACQUIRE;
      if (start_weak)
        state_next      = T_WEAK;
      fine_next         = (start_code > FINE_TOP) ? FINE_TOP : start_code;
      handover_next     = fine_next;
      timer_next        = 2'd0;
      stepped_next      = 1'b0;
      run_count_next    = '0;
      last_valid_next   = 1'b0;
      dead_since_next   = 1'b0;
      outside_next      = 1'b0;
      found_next        = 1'b0;
      extra_active_next = 1'b0;
      width_next        = WIDTH_START;
      step_now          = 1'b0;
      null_now          = 1'b0;
    end
  end

  // ---- registers ------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= T_IDLE;
      timer         <= 2'd0;
      stepped       <= 1'b0;
      previous_up   <= 1'b0;
      run_count     <= '0;
      run_up        <= 1'b0;
      last_up       <= 1'b0;
      last_valid    <= 1'b0;
      dead_since    <= 1'b0;
      outside       <= 1'b0;
      found         <= 1'b0;
      entering_up   <= 1'b0;
      extra_active  <= 1'b0;
      extra_left    <= '0;
      dwell         <= '0;
      dead_codes    <= '0;
      width         <= WIDTH_START;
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
      run_count     <= run_count_next;
      run_up        <= run_up_next;
      last_up       <= last_up_next;
      last_valid    <= last_valid_next;
      dead_since    <= dead_since_next;
      outside       <= outside_next;
      found         <= found_next;
      entering_up   <= entering_up_next;
      extra_active  <= extra_active_next;
      extra_left    <= extra_left_next;
      dwell         <= dwell_next;
      dead_codes    <= dead_codes_next;
      width         <= width_next;
      fine          <= fine_next;
      handover_code <= handover_next;
      step          <= step_now;
      step_up       <= step_now_up;
      null_step     <= null_now;
    end
  end

  assign weak_mode = (state == T_WEAK);

endmodule
