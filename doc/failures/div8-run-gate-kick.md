# div8: the run gate's stack node kicked below vss

div8's run signal (en and not clr) comes from a kit nor2_1 whose inputs
were clear on the rail-side PMOS and en_n on the output-side one. In the
chained counter bench's stress deck at fast (14.0 GHz, one window,
schematic, build/wip/counter/fast_stress, cells of e18ea38) the node
between the two PMOS fell to -0.52 V as clear fell: 1.774 V across the
rail-side PMOS (drain to source) and the other's source to body, against
1.32 V. With en_n low the output-side PMOS is on, so the node sits a
threshold above the output, which is low; as clear falls the rail-side
PMOS's gate edge couples onto the node, which has only its junctions, and
the output-side PMOS does not conduct below a threshold (the mechanism is
read from the circuit; the run gives the extremes, and a short deck the
instant: 2.11 ns, as clear falls at 2.08 ns).

Fix, not committed: en_n on the rail-side PMOS and clear on the other, so
the rail-side PMOS is on while div8 counts and holds the node at vdig when
clear falls. In a short deck of div8buf into div8 at fast (design run
build/wip/counter/q/fast, smoke2) the node's lowest value was -0.124 V
(1.384 V, as en_n falls), still over 1.32 V, and the divider counted
right (28 cycles, state 4). Not run in the chained bench before the cells
were frozen for the corner characterisation, so not switched in.
