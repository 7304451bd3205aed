# cml2cmos: the PMOS pair's wells on vdd

cml2cmos steers 100 uA through an LV PMOS pair into an NMOS mirror. With
the wells on vdd, a PMOS whose drain the mirror pulls near 0 V holds the
whole supply from drain to body: 1.49 V at tt (osc bench of the committed
cells, the converters behind elflop on the tank's loads) and 1.58 V at
fast (chained counter bench, div8's taps, build/wip/counter/fast_stress),
against 1.32 V.

Fix, not switched in: the pair's wells on the pair's own source node ps,
so drain to body is at most ps and gate to body falls too; without body
effect the pair's threshold drops, which moves the converter's trip point
within its input swing. In an oscillator bench design run with it (tt,
coarse codes 30 to 34 and the ends, build/wip/divchain/osc_tt, schematic)
the converters' largest figure is 1.20 V (their kit inverters at vdig), and
the bench's largest LV figure is 1.263 V, in the tank. Not run at fast, and
elflop's decisions through it were not rerun.
