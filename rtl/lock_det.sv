// =============================================================================
// lock_det.sv                    lock and loss-of-lock detection
// =============================================================================

`timescale 1ns / 1ps

module lock_det
  import nevquad_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 tracking,     // injection on, fine code tracked
  input  logic                 weak_mode,    // weak injection, locked-mode rules
  input  logic                 early,
  input  logic                 late,
  input  logic                 step,         // the code moved last cycle
  input  logic                 step_up,
  input  logic                 null_step,    // that step reversed the one before
  input  logic                 probe_step,   // a centring step last cycle
  input  logic [FINE_BITS-1:0] fine,
  output logic                 lock,
  output logic                 loss,
  output logic                 slip          // the weak phase ran round the cycle
);

  // The null is seen on a dead cycle (the decisions disagree) or on an
  // alternation: the third step in a row that reverses the one before, so
  // the code turns between two adjacent codes (a dead band narrower than
  // one code, the dead cycles of the phase's transit between the steps
  // allowed). The first two reversals are moving steps, so that a code
  // pushed one code out and back reads as a hunt; 48 cycles without a
  // step end a run of reversals. A settled cycle is a dead one, or any
  // cycle of an alternation; lock rises after 24 of them with no moving
  // step or slip between, the null seen within the last 24 cycles. Two
  // moving steps in opposite directions with no 24 settled cycles between
  // them are a hunt across codes, and lock falls. A turn is a change of the
  // decisions from early to late or back across fewer than 8 dead cycles
  // (a band that drifts turns them after a long dead run instead). A slip
  // is a second turn with no reversing step since the first: the phase ran
  // through the null and the unstable point while the code held or walked
  // one way; lock falls, the count restarts and the tracker goes back to
  // strong injection. A loss is a slip while lock is high, 64 cycles
  // without the null once it has been seen, or the code at a bank end.
  // The centring's steps after lock are no moving steps; each one clears
  // the turn seen, since a centring step that leaves a code reading one
  // sign turns the decisions itself.
  localparam logic [5:0] LOCK_CYCLES = 6'd24;   // 240 ns settled before lock
  localparam logic [6:0] NULL_SPAN   = 7'd24;   // null seen this recently to settle
  localparam logic [6:0] FAIL_CYCLES = 7'd64;   // 640 ns without the null is a loss
  localparam logic [3:0] CROSSING    = 4'd8;    // longest dead run of a slip's crossing
  localparam logic [5:0] QUIET       = 6'd48;   // no step this long ends the reversals

  logic       dead, null_seen, moving, bank_end, hunt;
  logic       null_found, moved, moved_up, alternate;
  logic [1:0] turned;                            // reversals in a row
  logic [5:0] quiet;
  logic       sign_valid, sign_up;
  logic [5:0] settled_count;
  logic [6:0] since_null;
  logic [3:0] since_sign;
  logic       turn, turns;                       // a turn, and one since the last reversal

  assign dead      = ~(early ^ late);
  assign alternate = step && null_step && (turned == 2'd2);
  assign null_seen = dead || alternate;
  assign moving    = step && !alternate;
  assign bank_end  = tracking && ((fine == '0) || (fine == FINE_TOP));
  assign hunt      = moving && moved && (step_up != moved_up);
  assign turn      = !dead && sign_valid && (early != sign_up) && (since_sign != CROSSING);
  assign slip      = turn && turns && !(step && null_step);
  assign loss      = bank_end || (weak_mode && null_found && (since_null == FAIL_CYCLES))
                     || (slip && lock);

  // ---- settled and failing runs -------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      null_found    <= 1'b0;
      moved         <= 1'b0;
      moved_up      <= 1'b0;
      settled_count <= '0;
      since_null    <= '0;
      lock          <= 1'b0;
    end else if (!weak_mode || loss) begin
      null_found    <= 1'b0;
      moved         <= 1'b0;
      settled_count <= '0;
      since_null    <= '0;
      lock          <= 1'b0;
    end else begin
      if (null_seen) begin
        null_found <= 1'b1;
        since_null <= '0;
      end else if (since_null != FAIL_CYCLES) begin
        since_null <= since_null + 7'd1;
      end

      if (moving || slip || !null_found || (since_null >= NULL_SPAN))
        settled_count <= '0;
      else if ((settled_count != LOCK_CYCLES) && (dead || (turned == 2'd2)))
        settled_count <= settled_count + 6'd1;

      if (moving) begin
        moved    <= 1'b1;
        moved_up <= step_up;
      end else if (settled_count == LOCK_CYCLES) begin
        moved    <= 1'b0;
      end

      if (hunt || slip)
        lock <= 1'b0;
      else if (settled_count == LOCK_CYCLES)
        lock <= 1'b1;
    end
  end

  // ---- the last decision's sign, turns and runs of reversals ---------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_valid <= 1'b0;
      sign_up    <= 1'b0;
      since_sign <= '0;
      turns      <= 1'b0;
      turned     <= '0;
      quiet      <= '0;
    end else if (!weak_mode) begin
      sign_valid <= 1'b0;
      since_sign <= '0;
      turns      <= 1'b0;
      turned     <= '0;
      quiet      <= '0;
    end else begin
      if ((step && !null_step) || (quiet == QUIET))
        turned <= '0;
      else if (step && (turned != 2'd2))
        turned <= turned + 2'd1;
      if (step)
        quiet <= '0;
      else if (quiet != QUIET)
        quiet <= quiet + 6'd1;
      if ((step && null_step) || probe_step)
        turns <= 1'b0;
      else if (turn)
        turns <= 1'b1;
      if (!dead) begin
        sign_valid <= 1'b1;
        sign_up    <= early;
        since_sign <= '0;
      end else if (since_sign != CROSSING) begin
        since_sign <= since_sign + 4'd1;
      end
    end
  end

endmodule
