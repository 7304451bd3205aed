# div8: clear devices on CML nodes, then a clear that lost at slow

cml_div2 cleared a stage with two LV NMOS, one from mp and one from out_p
to the tail node, gated by clr. While clr is low those nodes sit at vdd, so
the chained counter bench at fast put 1.55 to 1.60 V from drain to gate
across them (build/wip/counter/fast_stress, committed cells, schematic), against
1.32 V; any LV NMOS whose drain sits on a CML load node also holds vdd from
drain to body.

First try: a kit HV NMOS from mp straight to vss, 10 um, the slave left to
follow the master while the clock is parked. In the chained bench at slow
(13.0 GHz, build/wip/divchain/slow_pair, deck r4) the divider turned on with clr high and
stayed uncleared (d0 +0.29 V, d2 +0.30 V), and the window read 263 for 260:
an HV NMOS of 10 um with 1.14 V on its gate sinks 0.26 mA at slow (0.49 mA
at tt, 0.88 mA at fast; design run build/wip/divchain/q/hv_*.cir), far less
than the 1 mA tail that holds the latch.

Second try: no clear device at all. div8 runs the stages' series enable
switches from en and not clr, so clr turns the tails off, and idle
pull-downs leave mp and out_p below mn and out_n; on return the latches
should resolve to the cleared state. The clock driver stays on through clr,
so the first stage's clock is parked. The stages come back about 0.5 ns
after clr falls at slow (design run build/wip/divchain/q/k3_slow); the
window opens 4.5 ns after it in the chained bench. A 20 kohm pull-down on
mp (30 mV) made the first stage miss input cycles at slow and 14.05 GHz (61
toggles for 141 input crossings, design run build/wip/divchain/q/b8); 100
kohm (6 mV) divides there (71 for 141, run b7). In the chained bench at slow
and 13.0 GHz (build/wip/divchain/slow_r4c) every stage then divided (260,
130, 65, 33 toggles) but the second and third stages came back set, and
the window read 266 for 260: their clocks are the stage before, nearly
balanced while it is off, so on return their masters follow their data as
much as they hold. Turning the stages on one after the other through kit
buffers did not help: at fast the first stage itself came back set
(design run build/wip/divchain/q/s_fast). A latch whose clock device on the
data side still conducts on return follows the inverting master-slave loop,
and a few mV of offset do not decide it.

Third try: the tails still turn off with clr, and each stage has a kit HV
NMOS of 4 um from mp to vss, held on by a signal pull from clr until six
buffer delays after the tails return (off while the divider counts and
while div8 is off), so mp starts under mn and the master, its clock
parked, resolves to the cleared state; the slave follows. The short decks
came out cleared at slow, tt and fast (design runs
build/wip/divchain/q/q_slow, q_tt, q_fast), and so did the chained bench at
slow (build/wip/divchain/slow_r4d and slow_top1d: all three stages at
-0.31 V 0.85 ns after cnt_clr fell). Not switched in with the rest of
that revision (counter-slow-top).
