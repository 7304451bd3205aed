# counter: counts lost at the window's start

The first chained run of div8buf, div8 and tspc_cnt behind refdiv8 and
winsync (benches/counter, tt, 12.8 GHz, W = 16, schematic) read 252 for 256
oscillator cycles. div8buf's output passed only 254 rising edges, and the
first divider stage skipped two of the small first cycles.

Cause: the re-timed gate reaches div8buf's pass switch straight from
winsync with a slow edge (0.6 to 1.0 V in 175 ps on the rise, with the pass
switch's gate and 20 fF of wire as load), and the pass switch takes the tail
from the park device only near 0.9 V, against the park gate's 0.9 V. The
window therefore opened about 150 ps late and closed about 70 ps early,
while div8buf's output grew over two cycles, so the first stage saw runts.
Together 3 to 4 cycles at 12.8 GHz went missing, more at 14 GHz.

Fix, first step: a kit buffer (sg13g2_buf_4) drives div8buf's gate in
nevquad_core and in the bench, so the gate crosses the switch's threshold
close to its midpoint on both edges. The same deck at 13.0 GHz then read 258
for 260 (build/wip/counter/tt_r4): div8buf passed 259 edges, since its
output still starts passing the clock about 110 ps later after the gate's
rise than it stops after the gate's fall, and the first stage skipped one
runt. A sink that kept the gate stage's emitters biased while parked moved
the start by 7 ps only, and was not kept.

Fix, second step: the gate is held open two kit buffer delays longer than
it is given (the OR of the gate and the gate through two sg13g2_buf_1, then
the sg13g2_buf_4): with an sg13g2_or2_1 as the OR, the gate at div8buf rose
226 ps and fell 337 ps after the re-timed gate at tt, which evens out
div8buf's slower start. That deck read 261 for 260, div8buf passing 261
edges (build/wip/counter/ka2), and the bench's 13.0 GHz deck read 260 for
260 (build/wip/counter/tt_res_or2). The OR is now an sg13g2_mux2_1 selecting
vdig while the gate is high, a cell the loop and model benches already
carry; the runs started after that change use it. The stretch is a kit delay
matched to a CML latency, so every corner's run judges it.
