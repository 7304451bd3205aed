# Frozen-bias .noise gives no sign for the oscillator's flicker upconversion

**Seen in.** The model bench at tt (run tt2): the tank's noise current at the
16 frozen bias points rises from 15 pA/rtHz at 12.8 GHz to nA/rtHz at
10 kHz (the tail's flicker and the coil's loss seen through a shorted tank).
Weighting its root by the signed ISF gave L(1 MHz) = -101.8 dBc/Hz
free-running; weighting by the ISF's magnitude, a true upper bound, gave
-78.6 dBc/Hz and -20 dBc/Hz at 10 kHz, which no tank of Q 10 shows.

**Cause.** A slow noise source reaches the tank through a transfer whose sign
changes over the cycle (the pair steers the tail's noise to one side, then
the other), so its phase effect is the cycle mean of s(x) alpha(x) with
alpha signed. .noise gives each instant's density, a magnitude: the first
form forces alpha positive, the second takes the bound of every sign.

**Fix.** The bench counts the white part alone, mean(s^2 S(x, f0)) (the
paper's cyclostationary result, which needs no sign), and every figure and
plot says that flicker upconversion is not counted. A signed estimate needs
the low-frequency transfer from the tail to the tank current at each frozen
point (.ac with a test current at the tail); not built. Profiles of runs made
before the change were recomputed from their records by
benches/model/profile.py. Test: tests/test_noise_isf.py.
