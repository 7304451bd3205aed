# The centre check placed the dead band's edges from the phase before the kick

**Seen in.** The logic bench's new check that the code never stands more
than one code past the weak dead band, sweep tt 12.756 GHz, count -1: fine
code 96 read as 1.04 codes past a band edge at 97.04.

**Cause.** The edges were placed where f_L sin(2 pi f t) equals the
detuning, the phase the plant kicks. The plant drifts the phase, kicks it,
and elflop reads the phase after the kick, one cycle's drift behind: a
0.97 MHz lock reads 0.1 ps less than the formula gives, which moved the
edge by 0.04 of a code. Code 97 in fact settles 0.01 ps past the edge; the
logic read it dead over its 24-cycle dwell, since the phase was still
0.02 ps inside at its end.

**Fix (benches/logic/measure.py, cases.py).** The detuning at a phase read
solves kick(theta + d) = d (held_detuning_hz, with known-answer tests in
tests/logic/test_centre.py). The past-band limit is one code plus what a
24-cycle dwell leaves of the transit, (1 - g)^192 of a code (0.006 to 0.016
at the corners' weak g): 1.05 codes.
