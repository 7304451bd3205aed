# div8buf: the gate changed the tank's load

The oscillator bench read the tank's frequency 1.29 MHz (1.62 fine steps)
apart at tt and 1.51 MHz (2.12 steps) at slow between div8buf's gate open
and shut, against one step (osc bench design run of the committed cells,
schematic). div8buf's input stage is never gated, but its collectors carry
the gate stage's pair: with the pass switch off, that pair's emitters float
and both transistors turn off, so the input stage's load, its gain and with
it the Miller capacitance seen from the tank change with the gate. Its park
device also held its drain on o_p, up to vdd: 1.46 V drain to body at tt.

Fix, not switched in (it belongs to the divider revision of
counter-slow-top): the gate stage steers its tail between the pass pair and
a park pair of the same size on the same bases, whose collectors both sit
on o_p; one pair is always on, so the input stage sees nearly the same load
gated and parked, and parked, o_p sits one swing under o_n. The park switch
sits on the park pair's emitters, below 0.8 V. div8's own clock driver now
drives the first divider stage, so div8buf's gate stage drives two HBT
bases: 8 units into 400 ohm instead of 14 into 250, and 4 input units
instead of 5.

The park switch of 4 um with its gate at 0.9 V left the tail node at
0.08 V parked, and the L = 0.5 um tail units gave 0.89 mA in all against
1.43 mA gated (tt, design run build/wip/divchain/q/park_4_tt). A pass
switch of 32 um made the first divider stage miss cycles at slow (see
counter-slow-top); 8 um pass with 16 um park is kept. Oscillator bench
design runs with it (coarse codes 30 to 34 and the ends, schematic): load
shift 0.518 MHz (0.653 steps) at tt (build/wip/divchain/osc_tt2; 0.835
steps with 32 um switches, osc_tt), the other rows as in CI's last run
(fmin 11.744 GHz, fmax 14.280 GHz, fine step 0.794 MHz, fine range 2.54
LSB, swing 0.413 V, Vce 1.321 V), the largest LV figure 1.263 V, in the
tank.
