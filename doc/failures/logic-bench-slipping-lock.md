# Lock reads high while the phase slips in weak injection

**Seen in.** The logic bench (RTL of rtl/ at 16:30 UTC, 6-bit planned tuning
curve), sweep at tt, target 12.7236 GHz, count error +1: weak injection from
7.2 MHz detuning, above f_L,w = 3 MHz. The phase slips a cycle every 15 logic
cycles, lock rises 0.5 us after turn-on and stays high with no lol; the
phase slipped 6 cycles in the microsecond held past lock.

**Cause.** In a slipping phase the decisions run early, then dead, then
late, once a slip. lock_det counts a dead cycle as the null seen, and the
code does not move (16 agreeing cycles are never reached), so its settled
count reaches 32 and lock rises, and the 64-cycle loss never fires.

**Fix (rtl/track.sv, rtl/lock_det.sv).** The weak loop steps on a tally,
early less late, reaching 8 (16 once the null is seen), instead of 16
agreeing cycles in a row, so a slipping phase, whose decisions dwell longer
on the side the oscillator runs to, walks toward the null. lock_det reads a
slip as a second turn of the decisions (early to late or back across fewer
than 8 dead cycles) with no reversing step since the first: it holds lock
low, counts as a loss when lock is high, and hands the tracker back to strong
acquire. The sweep's points pass the hold judgement (no slip while lock is
high) at every corner (run build/wip/logic/bench).
