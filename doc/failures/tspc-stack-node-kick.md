# tspc_cnt: floating stack nodes kicked past the rails

The chained counter bench's terminal extremes at fast (ff, 1.575 V, vdig
1.26 V, -40 C; schematic, 14.0 GHz, build/wip/counter/fast_stress, committed cells)
put 87 LV devices of tspc_cnt at 1.37 to 1.67 V across two terminals. The
worst is the node between MP1 (gate s) and MP2 (gate: the clock) of each
stage's first latch, 0.39 V below vss: while s is high and the clock low,
MP2 joins that node to x, which MN1 pulls to 0, so the node falls to a
threshold above 0 (a PMOS passes no lower); when the clock rises and falls
again with MP1 still off, MP2's gate overlap kicks the node down, and
nothing clamps it: its only junctions are P+ in the well on vdig, reverse
biased (the mechanism is read from the circuit; the run gives only the
extremes). MP1 then sees 1.67 V drain to gate and
MP2 1.65 V source to body. The nodes between MN2 and MN3 and between MN4
and MN5 are kicked above vdig the same way (1.48 V).

Not mended in this revision. A fix must bound each floating stack node:
order the stacks so that the clocked device sits at the rail (its node is
then held while the clock is low), or load the node with a kit MIM to vss
of a few fF against the overlap capacitance; then the toggle rate at slow
(1.75 GHz on s2) is checked again in the chained bench.
