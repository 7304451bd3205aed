# osc bench: an initial condition across the tank rang the coil

The first cut of the new oscillator bench started every run from
.ic v(tp) = vdd - 0.42, v(tn) = vdd + 0.42, to start near the calibrated
swing. The operating point then holds 0.84 V across the coil, whose series
loss is 2 ohm a side, so the coil starts with about 200 mA in it: the tank
rang to 4 V within 20 ps, a run's swing read 0.65 V where the settled swing
was 0.41 V, and the LV extremes read 3.2 V across qdiv's clock gates
(runs: build/wip/tank/smoke tt_s and tt_cal, tt).

Fix: no initial condition; a 10 mA, 20 ps current pulse across the tank
puts the charge there with no current in the coil. Extremes and swing are
read from 0.35 ns on, after the pulse.
