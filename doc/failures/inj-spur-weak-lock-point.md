# inj bench: the spur record still moved after the switch to weak

The first spur run at tt (schematic, fine 34 of coarse 26, 16 strong
periods, 48 weak, FFT over the last 16; 1874 s CPU) held 16 tank cycles in
every reference period, but the tank's phase still moved 0.07 ps a period
in the window: the off-grid lines read -35.7 dB against the -60 dB the
measurement allows, and it refused the record. No spur figure came of it.

Cause: the weak lock point is not the strong one. A fit of that record's
phase against the pulse centres (free end, exponential) put the strong lock
point at -61.3 ps and the weak one at -73.1 ps: the switch moved the tank
12 ps, a sixth of a tank cycle, and the move settled with the weak constant
(37.7 ns, 30 reference periods). About 2 ps of it is the lock phase's
change with f_L at that code's detuning; the other 10 ps is a shift of the
lock point between the strengths at zero detuning (the swing falls from
0.46 to 0.39 V a side in that record as the strong tail turns off; what
else moves the lock point was not separated). The window check refuses
a drift of about 0.005 ps a period (a ramp on a synthetic -40 dBc tone,
tests/test_spur_weak.py), so a 12 ps move needs about 130 weak periods: the
128 the bench had planned were at the edge, at 215 ns a run.

Fix (benches/inj/run.py): the reference steps with the switch by the move
predicted, so the tank starts near the weak lock point. The tracked code's
run takes a guess and 96 weak periods; the codes either side take the
tracked run's fitted lock point, the lock points' f_L and the amplitude's
quick move after the switch (0.9 ps at tt), and 48 weak periods. The
window check is unchanged. At tt (cells before commit 96b77fe) the tracked
run (coarse 33, fine 41, 144 periods, 2268 s CPU) started 1.6 ps off its
lock point and passed the check with -79.8 dB off-grid lines and 0.002 ps
of drift over the window: -45.9 dBc.

Still open: the runs one step either side were refused (0.015 and 0.018 ps
a period in the window). Their steps took the weak f_L of the tracked
run's settling, 5.67 MHz, but the lock points move with the code as an f_L
of 2.22 MHz would (fine 40's lock point 4.5 ps below fine 41's): the weak
injection is no one-constant lock, and its settling after the switch holds
the swing's own move. The codes beside now take the lock points' f_L from
tt. One step below (fine 42, 0.62 MHz slow) the phase still rose after 80
weak periods with a local constant of 150 to 270 periods: the lock point
sits near the edge of the weak lock range on that side, where the row is
judged. The cells of commit 96b77fe (injpair at I_inj/I_osc 0.425, a new
pulsegen) moved the weak lock point near the strong one, so the tt guess
above no longer holds for them: a step of 16.81 ps left fine 40 17 ps off
(refused); a step of -4.10 ps from that record's trend passed after 100
weak periods, -46.5 dBc.

Hazard met on the way: the runs either side were started by a second
invocation, which wrote the run folder's cells.spice again from build/cells;
one of them ran on the cells of the later commit. A bench invocation
writes its netlist once; runs meant to share a design run in one.

For the loop: the hand-over from strong to weak moved the locked phase
about 12 ps (cells before 96b77fe), more than the locked-mode dead band's
half-width (2.5 to 8 ps), and it settles over 100 ns or more. elflop's
decisions during the weak settling read that move, not a detuning.
