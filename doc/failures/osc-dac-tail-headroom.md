# osc_core: the tail DAC's switch drop put the units in triode at slow

The tail DAC puts a series switch between each group of tail units and the
emitters, so a bit switches no charge onto nbias. In the first cut the
switches ran 1 um of width for each 100 uA unit and the base divider held
the bases near 1.1 V. At slow the emitter node sat at 0.36 V and the switch
took about 0.1 V of it, so the units ran in triode: code 7 gave 0.35 V a
side where 0.45 V was planned, and tt code 1 0.36 V where 0.42 V was
planned (runs: build/wip/tank/sw n_slow_7, n_tt_1).

Fix: switches twice as wide (about 50 mV), and the base divider raised to
1.2 V, which lifts the emitter node by 0.1 V at every corner.
