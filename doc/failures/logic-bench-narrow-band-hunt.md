# A dead band narrower than one code never locks on a plant with phase

**Seen in.** The logic bench (RTL of rtl/ at 16:30 UTC, 6-bit planned tuning
curve), dead band 0.3 codes with the null at fine 64.5 in weak injection, at
tt and fast: the code steps between 64 and 65 every 27 logic cycles and lock
never rises in 8 us. tests/logic/function_tb.sv's narrow-band case passes on
the same RTL.

**Cause.** After each step the weak-lock phase moves from +1.4 ps to -1.4 ps
with a settling constant of about 50 ns and crosses the 0.9 ps dead band, so
the decisions read dead for one to three cycles between the two steps. The
reversal counts as the null only with no dead cycle between the steps, and
the two steps in opposite directions are taken as a hunt across codes. The
function testbench's plant makes the decisions from the code alone, with no
phase to cross the band.

**Fix (rtl/lock_det.sv).** An alternation, the third step in a row that
reverses the one before, is the null seen whatever dead cycles lie between
the steps; the first two reversals count as moving steps, so that a code
pushed one code out and back still reads as a hunt (function_tb's case), and
48 cycles without a step end a run of reversals. Lock counts settled cycles
on dead cycles and through an alternation. The 0.3-code cases lock at tt,
slow and fast (run build/wip/logic/bench). The bench also placed the null in
search loading (logic-bench-null-loading.md).
