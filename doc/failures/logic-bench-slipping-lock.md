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

**Fix.** None in the RTL yet. A slipping phase shows the decisions in one
direction between dead cycles that are never followed by the other
direction; a lock test that needs the decisions to take both signs about
the dead band, or that counts dead cycles against slips, would fall here.
The bench judges every hold by the plant's phase (no slip while lock is
high), so the case stays a listed miss until the RTL changes.
