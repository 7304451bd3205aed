# elflop: each flop sampled the phase that stands still at its strobe

The transistor loop run at tt (schematic, strong injection, build/wip/loop/tr_tt)
read early = 1 and late = 1 at the settled phase and still 1 and 1 with the
tank 9 ps early: 9 sign errors in elflop's own decisions, 1 in those winsync
handed over. The pairing of decisions with pulses in the measurement was
right; the fault was in the circuit.

Shortest deck that shows it: the injection bench's tank with every chip load
(tank_loads: real pulsegen strobes, qdiv, elflop and its converters), strong
pulses, 6 ns at tt, with qdiv's outputs and elflop's clocks recorded
(build/wip/elflop/diag/tt). Against the pulse centre, while the tank pulled
in: the tank's rising crossing at -35.2 ps, I's edge 11.4 ps after it; the
falling crossing at +2.6 ps, Q's edge 11.4 ps after it; elflop's lead clock
(the level-shifted strobe at its clock pair) at -3.1 ps, its trail clock at
+37.8 ps. In lock the tank's falling crossing sits at the pulse's leading
edge, so at the leading strobe it is Q that turns and I stands still (39 ps
from its edges), and at the trail strobe I turns. The early flop sampled I
at lead and the late flop Q at trail: both read a steady level, 1 and 1 in
the divider state of that run (by the same reading 0 and 0 in the other),
whatever the phase.

Second fault in the same place: the edge a divide-by-two makes at a strobe
goes up or down with the divider's power-up state, so even the phase that
turns, sampled alone, gives a decision whose sign follows that state. The
architecture's "divider state taken from the other phase" was not drawn.

Fix (cells/elflop.sch): at each strobe two flops, one on the phase that turns
there (Q at lead, I at trail) and one on the steady phase (the divider
state: I at lead, Q at trail), and a CML XNOR of the two, so early = (I xnor
Q) at lead and late = (I xnor Q) at trail. I xnor Q is the tank re-derived
(rising at Q's edges, falling at I's) and has no divider state. Each of I and
Q carries one decision master and one state master, so qdiv's two outputs
see equal loads. elflop draws 3.21 mA in the loop at tt (2.66 before), over
its 3.0 mA budget.

Runs of the mended cell (schematic, built aside and switched in after):
- drift with the pulses off at tt, weak strobes, 96 periods of 2.25 ps over
  2.6 tank periods (build/wip/elflop/turns_tt_weak): the same four turns in
  every tank period, so the sign no longer follows the divider's state;
- the elflop bench (benches/elflop/run.py: both strengths, both divider
  states judged on both sides of the null) at tt, slow and fast: 0 sign
  errors in 7, 10 and 8 judged strong periods and 6, 8 and 7 weak ones
  (build/wip/elflop/bench_tt, bench_slow, bench_fast; a first fast run
  drifted too slowly to reach one divider state and failed on that);
- the transistor loop runs at tt (amp codes 4 and 1) and slow (amp code 4),
  strong: elflop named the tank early at every pulse after the tank's start,
  the tank being 3 to 26 ps early of the null at each, and the decisions
  winsync handed over followed (build/wip/elflop/tr_tt, tr_tt_amp1, tr_slow;
  those runs did not start in lock, doc/failures/loop-transistor-not-in-lock.md).
