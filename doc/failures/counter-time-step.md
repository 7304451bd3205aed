# counter bench: time step too small at slow and fast

The chained counter deck, with trap integration and at most 10 time steps
an oscillator cycle, stopped at slow within the first 150 ps on "timestep
too small" in div8buf's input HBT (build/wip/counter/slow_top, first
attempt); Gear integration alone stopped at 104 ps, and damped trap
(xmu 0.45) and a larger node shunt did not pass either. With 20 steps a
cycle the slow deck passed. At fast, Gear with 10 steps stopped at 95 ns
in div8's first stage (build/wip/counter/fast_stress).

Fix: the deck runs Gear (the tank stand-in is a source, so no oscillation
is damped, and a count needs no phase accuracy) with at most 20 steps a
cycle at slow and fast and 10 at tt, where 10 and 20 read the same count
(252 in both, build/wip/counter/t1 and t3).
