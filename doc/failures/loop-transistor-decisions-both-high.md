# Transistor loop run: elflop reads early and late at once

The transistor run at tt (build/wip/loop/tr_tt, cells of 16:35, strong
injection) held 16 cycles in every reference period and settled after a
10 ps reference step with no kick of the wrong sign, but elflop's
decisions, read through cml2cmos just before each next reference edge,
were early = 1 and late = 1 at the settled phase and still 1 and 1 with
the tank 8.9 ps early after the step; late never left 1 (its converter
output stayed above 1.17 V for the whole run), early left 1 only in the
first cycle, 30 ps late. The loop bench counts a decision outside the
dead band plus 1 ps that is not (1, 0) for an early tank or (0, 1) for a
late one as a sign error: 9 of elflop's own decisions and 1 of the three
that winsync handed over, sign_errors = 10.

Cause: not found. Either elflop's turns lie more than 9 ps from the
injection lock point (the offset L4 asks the injection bench to measure),
or the late path (flop or converter) does not switch. The run did not
record elflop's CML outputs; the loop deck now writes early_p/n and
late_p/n and the bench prints their extremes. Open; lock_sign stays in
signoff/pending.

Cause found later (doc/failures/elflop-steady-phase.md): in lock the
tank's falling crossing sits at the pulse's leading edge, so at the leading
strobe qdiv's Q output turns while I is steady, and the early flop sampled
I, the late flop Q at the trailing strobe: each read a steady level, 1/1
in that run's divider state, whatever the phase. elflop now samples the
phase that turns at each strobe and the steady phase beside it, and an
XNOR takes the divider state out; the transistor runs at tt and slow
with it read no sign error after the tank's first periods.
