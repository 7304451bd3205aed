# Dead-band cases placed the null in search loading

**Seen in.** The logic bench with the measured plant parameters: every "dead
band 0.3 / 0.7 codes, null at 64.5" case failed with the code held at 62 or
63, "more than a code outside the band about 64.5".

**Cause.** benches/logic/cases.py put the target at the tuning curve's
frequency between codes 64 and 65, but the curve is the search loading and
the tank runs 1.29 MHz lower under injection at tt (the turn-on shift the
osc bench measures, div8buf's gate open against shut). The null under
injection sat 1.7 codes lower, where the logic locked. The planned parameters
had no shift and hid it.

**Fix (benches/logic/cases.py).** band_target adds the turn-on shift, so the
null lies at code 64.5 as the tank runs while injecting. The checks are
unchanged.
