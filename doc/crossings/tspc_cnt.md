# TSPC counter at the crossings

Part of the corner and crossing record; the bench is
benches/tspc_cnt/tspc_cnt.spice (tspc_cnt alone: a 1.8 GHz clock through
kit inverters and a kit NAND gate, a burst of 777 edges, a 100 ns hold, a
clear, a second burst of 5 edges; outputs into kit buffers; schematic).

What was run: the bench's deck as it is, once a crossing, outside CI,
with its header include replaced by a header of the kit's corner libraries
for the crossing and its relative includes made absolute (design script
build/wip/crossings/run_deck.sh), then the measurement its header names:
`measure.py tspc tspc_cnt.dat burst:445e-9:0 hold:535e-9:0
clear:548e-9:540e-9 restart:568e-9:540e-9` (benches/winsync/measure.py).
Cells as installed at 03:45 UTC (build/cells/tspc_cnt.spice).

| case | burst (edges, count) | after the hold | in the clear | restart (edges, count) | errors | vdig current (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 777, 777 | 777, 777 | 0, 0 | 5, 5 | 0, 0, 0, 0 | 218.0 | 332 |
| slow ss 1.14 V 105 C | 777, 777 | 777, 777 | 0, 0 | 5, 5 | 0, 0, 0, 0 | 206.5 | 317 |
| fast ff 1.26 V -40 C | 777, 777 | 777, 777 | 0, 0 | 5, 5 | 0, 0, 0, 0 | 227.8 | 357 |
| ss, wcs, 1.425 V (vdig 1.14) -40 C | 777, 777 | 777, 777 | 0, 0 | 5, 5 | 0, 0, 0, 0 | 207.8 | 255 |
| ff, bcs, 1.425 V (vdig 1.14) 105 C | 777, 777 | 777, 777 | 0, 0 | 5, 5 | 0, 0, 0, 0 | 210.2 | 253 |
| ss, hbt wcs, res and cap bcs, 1.425 V (vdig 1.14) 105 C | 777, 777 | 777, 777 | 0, 0 | 5, 5 | 0, 0, 0, 0 | 196.6 | 251 |
| ff, hbt bcs, res and cap wcs, 1.575 V (vdig 1.26) -40 C | 777, 777 | 777, 777 | 0, 0 | 5, 5 | 0, 0, 0, 0 | 240.0 | 266 |

The count must equal the edges at every read (error 0). Met at the three
corners and all four crossings. The vdig current is the whole deck's (clock chain, counter and
the output buffers), 20 to 440 ns.

The corners were run the same way in this session, for comparison (the
bench is not under sign-off; the chained counter bench holds tspc_cnt
behind div8, see counter.md). This deck clocks the counter with kit logic at 1.8 GHz, so the
faults between div8's CML outputs and the counter's input are not in it.
The bench does not print terminal extremes; the counter chain's stress run
at fast found tspc_cnt's floating stack nodes 0.2 to 0.4 V past the rails
(signoff/pending: counter_overstress), which this deck does not measure.

Run folders (not committed): build/wip/crossings/tspc/ss_cold, ff_hot,
ss_pbcs, ff_pwcs, and tt, slow, fast.
