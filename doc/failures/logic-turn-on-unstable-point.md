# Acquire steps the wrong way after a turn-on near the unstable point

**Seen in.** The logic bench on the RTL with the 2 Wf count and two unread
periods at turn-on (the working tree before commit 596337c; plant model,
slow parameters, sweep over 12.48 to 13.12 GHz in 2.5 MHz steps, run
build/wip/logic/bench1): 12.5425 GHz with count error -1 locked at 3.480 us,
and three more slow points at 3.36 to 3.42 us, while the median was 2.74 us.
Injection turned on 3.65 MHz fast, inside 0.8 of the strong f_L, but with
the phase 34.9 ps early, 4 ps from the unstable point half a period away.
The phase slipped once and was pulled in from the late side over 11 logic
cycles, so the first period read after the two unread ones was late: acquire
stepped two codes down, the next period's early decisions made a reversal,
and the hand-over to weak injection came 4.3 MHz from the target, past
f_L,w. The weak phase slipped, the tracker went back to strong acquire, and
lock came 0.8 us later than on the other points.

**Cause.** Near the unstable point the phase leaves it by a factor of about
1.8 a logic cycle at slow (8 reference cycles at a kick slope of g = 2 pi
f_L / f_ref = 0.075), so a turn-on a few ps from that point takes longer
than the 8 unread cycles to pull in. The turn-on phase is set by the
search's last count window and lands anywhere in the cycle.

**Fix (rtl/track.sv).** Three unread periods at turn-on (12 cycles, 40 ns
more on every lock). The slow sweep then reads a worst of 3.095 us (run
build/wip/logic/blank3_slow, plant model and RTL). A turn-on still nearer
the unstable point pulls in later; such a start is about 1.8 times rarer for
each further cycle it needs.
