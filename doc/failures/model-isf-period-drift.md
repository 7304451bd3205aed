# Kick shifts read the oscillator's drifting period

**Seen in.** The model bench's first kick run at tt (24 kicks of 2 fC, 11
tank cycles apart, in one 23 ns transient): the phase shifts fitted with one
period common to the whole record read from -4.3 to +3.2 in Gamma and rose
almost linearly with the kick's index; the crossings missed that fit by 37 to
42 fs rms, against shifts of about 10 fs.

**Cause.** The free-running period still drifts over the transient (the
swing and the bases' self-bias settle over tens of nanoseconds), so one
period for all segments turns the drift into a ramp of false shifts.

**Fix.** Each segment between kicks gets its own line (offset and period); a
kick's shift is the time between the centres of the segments either side of
it less the undisturbed time there, the period moving linearly from one
segment's to the next's. A first version took the step between the two lines
at the kick and read a drift like the run's as a bias of about 0.08 in Gamma.
On the same record the lines miss their crossings by 0.84 fs rms and the
fitted Gamma_rms reads 0.670 for 3 to 6 settling cycles (q_max taken as
260 fC). Test: tests/test_noise_isf.py, a drifting period.
