# Tank fit stalled at fast on its initial condition

At fast, the first tank fit with the new tail DAC (build/wip/loop/sim_fast)
stopped at 14.8 ps with a time step too small in osc_core's Q2, started
from .ic v(tp) = vdd - 0.3, v(tn) = vdd + 0.1. Fix: fit.cir starts the
tank with a 10 mA charge kick across it for 20 ps, as the osc bench does;
a 0.3 ns check of the same deck at fast then ran. The transistor deck
keeps its .ic (its start phase is set from it); a 0.4 ns check of it at
fast ran.
