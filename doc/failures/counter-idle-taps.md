# counter: the divider's taps sat at mid-rail while switched off

With div8's enable switches open, both outputs of every stage rise to vdd,
and the converters of bits 0 and 1 (cml2cmos) settled at 0.60 V on a 1.2 V
rail: an undecided level into the logic and the counter, and a standing
current in their output inverters (benches/counter, tt, before the divider
turns on; build/wip/counter/t3).

Fix: a 20 kohm kit rppd from each stage's out_p to vss draws 75 uA, so out_p
sits about 30 mV below out_n with the tails off and every tap reads 0. The
chained bench prints idle_undecided_bits (bits at no logic level 1 ns before
the divider turns on); the next run at tt read 0 (build/wip/counter/ka2).
