# Kicks placed for 12.8 GHz left a third of the cycle unsampled at fast

**Seen in.** The model bench at fast (run build/wip/model/fast): the kick
transient ran on a tank at 12.786 GHz with 24 kicks placed 11 + 1/24 cycles
of 12.8 GHz apart; their phases walked only 0.84 of a cycle and left a gap
of 2.0 rad, so the ISF fit refused them ("the kicks leave a quarter of the
cycle unsampled") and the oscillator's profile was not made at fast.

**Cause.** Over 265 cycles a 0.1 % period error moves the last kick by a
quarter cycle: a step of 1/24 of a cycle has no room for it.

**Fix.** The kicks are placed for the period the range ends predict at the
kick's code, and 11 cycles plus the golden fraction (0.618) apart, whose
phases fill the cycle for any period error of a few tenths of a percent.
Test: tests/test_model.py (kicks spread for period errors of -0.2 to +0.2 %).
Not yet rerun at fast.
