# osc: the calibrated swing moves with the band the search picks

The amplitude calibration runs in start at the preset codes (coarse 32,
fine 64) and the code then stays put. The coil's loss is a fixed series
resistance, so the tank's parallel resistance, and with a current-limited
pair the swing, grows about as f squared. At tt the calibration point sits
at 12.52 GHz and the band that holds 12.8 GHz at 12.84 GHz: the calibrated
code 3 gives 0.444 V a side at the first and 0.464 V at the second; the top
band (14.09 GHz) gives 0.574 V (run: build/wip/tank/runs/tt, osc bench,
codes 20 to 29 and the range ends). At slow the preset codes sit near
12.1 GHz, 6 % below the locking band, which adds about 10 % to the swing;
at fast they sit 2 % above it.

No threshold and no DAC step holds 0.40 to 0.45 V at the locking band at
every corner with calibration at a fixed coarse code: the band-to-preset
ratio alone spreads the swing by about 14 % across tt, slow and fast.
The osc bench therefore prints swing_v at the calibration point (what the
calibration holds, row swing_calibrated) and swing_lock_v at the band that
holds 12.8 GHz, and holds the HBT Vce at the locking band and the top band.
Open: a second calibration after the band pick (the logic's sequence), or
a preset coarse code per corner, would hold the window where the loop locks.
