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
  input  logic                 null_step,    // that step reversed between adjacent codes
  input  logic [FINE_BITS-1:0] fine,
  output logic                 lock,
  output logic                 loss
);

  // The null is seen on a dead cycle (the decisions disagree) or on a step
  // that reverses the one before between adjacent codes with no dead cycle
  // between them. Lock rises after 32 settled cycles: no step other than
  // such a reversal, and the null seen within the last 24 cycles. Two
  // moving steps in opposite directions with no 32 settled cycles between
  // them are a hunt across codes, and lock falls. A loss is 64 cycles
  // without the null once it has been seen, or the code at a bank end.
  localparam logic [5:0] LOCK_CYCLES = 6'd32;   // 320 ns settled before lock
  localparam logic [6:0] NULL_SPAN   = 7'd24;   // null seen this recently to settle
  localparam logic [6:0] FAIL_CYCLES = 7'd64;   // 640 ns without the null is a loss

  logic       dead, null_seen, moving, bank_end, hunt;
  logic       null_found, moved, moved_up;
  logic [5:0] settled_count;
  logic [6:0] since_null;

  assign dead      = ~(early ^ late);
  assign null_seen = dead || (step && null_step);
  assign moving    = step && !null_step;
  assign bank_end  = tracking && ((fine == '0) || (fine == FINE_TOP));
  assign hunt      = moving && moved && (step_up != moved_up);
  assign loss      = bank_end || (weak_mode && null_found && (since_null == FAIL_CYCLES));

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

      if (moving || !null_found || (since_null >= NULL_SPAN))
        settled_count <= '0;
      else if (settled_count != LOCK_CYCLES)
        settled_count <= settled_count + 6'd1;

      if (moving) begin
        moved    <= 1'b1;
        moved_up <= step_up;
      end else if (settled_count == LOCK_CYCLES) begin
        moved    <= 1'b0;
      end

      if (hunt)
        lock <= 1'b0;
      else if (settled_count == LOCK_CYCLES)
        lock <= 1'b1;
    end
  end

endmodule
