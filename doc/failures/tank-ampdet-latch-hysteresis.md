# ampdet: latch load gave the comparator 40 mV of hysteresis

The first cut of ampdet hung its NAND set-reset latch directly on the
StrongARM outputs o1 and o2. A NAND's input load depends on the state of
its other input, so the load on o1 and o2 differed with the stored amp_hi,
and the comparator favoured its last decision: with dc inputs on the tank
ports it still read low at +34 mV and high only at +43 mV, and with a sine
on the tank it read high 30 to 45 mV below the threshold once a start-up
decision had set it (runs: build/wip/tank/amp dc.cir and c_*.cir, tt,
fast, slow, -40 C and 105 C at 1.425 V).

Fix: an inverter on each of o1 and o2, and a NOR latch behind them; the
StrongARM's outputs see the same load whatever the latch holds. The dc
offset is now below 9 mV (dc4.cir, tt).
