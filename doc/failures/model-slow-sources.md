# The oscillator's profile left out its slow sources

**Seen in.** The model bench at tt (run build/wip/model/tt1, schematic). The
profile from the impulse sensitivity and the tank current's .noise at the
cycle's bias points read L(1 MHz) = -105.2 dBc/Hz free-running, white part
alone. A DC current of 100 uA drawn out of the tail moved the tank
+3.586 MHz (35.9 MHz/mA), and the tail's current with the tail and the base
bias held carries 5.27 nA/rtHz at 10 kHz against 43 pA/rtHz at f0. That
flicker alone gives -95.0 dBc/Hz at 1 MHz and -37.5 dBc/Hz at 10 kHz, so
the profile that the jitter was taken from read 10 dB low at 1 MHz and far
lower close in.

**Cause.** A slow source reaches the phase through the dc part of the
effective ISF, whose sign over the cycle the frozen .noise magnitudes do
not give (model-isf-flicker-sign.md), so the profile counted the white part
only. The tail current comes from LV NMOS mirror units of 1 um by 0.5 um
(osc_core) fed from bias's nbias; which of them carries most of the flicker
was not separated. The tank's frequency pushes strongly with the tail
current.

**Fix.** The bench measures each slow source's pushing directly (a DC
current drawn out of the tail, a DC current put into the base bias node,
each against the plain run at the same codes) and its .noise at four of the
bias points, and adds K^2 S(fm) / (2 fm^2) to the white part, the tail's
excess over its level at f0 only (model/isf.py, slow_source). Not counted:
the bank control lines and the supplies. Test: tests/test_noise_isf.py
(known answers, a factor of 2 and the floor). The tail's flicker is a
design matter of osc_core and bias (larger mirror devices, a filtered
nbias); injection locking at the weak f_L high-passes it.
