# Worst lock time over the sweep above 3.33 us

**Seen in.** The logic bench on the measured plant parameters, once every
sweep point locked: worst 3.885 us at tt (RTL with the tally and slip
changes), against 3.33 us, the 4 us row less 20 %.

**Cause.** The search took 2.15 us to acquire (start 0.33 us, coarse
0.48 us, pick 0.38 us, fine 0.95 us), re-centres added 0.64 us on the points
of logic-coarse-short-window.md, and a weak walk after a hand-over in the
turn-on transient added up to 1 us.

**Fix.** Fine bit 6 from the pick's count (-190 ns), the 16-code search over
Wc = 64 (+110 ns, no re-centres on the sweep), two unread periods at turn-on
(+40 ns, no wrong hand-overs), lock after 24 settled cycles instead of 32
(-80 ns). Worst over the sweeps: 3.141 us at tt, 3.308 us at slow,
3.153 us at fast (benches/logic, run build/wip/logic/bench), 0.7 % inside
3.33 us; the fastest lock is 2.44 us.
