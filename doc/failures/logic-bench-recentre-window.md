# Re-centred search ends at the edge of its window, 16.6 MHz off

**Seen in.** The logic bench (RTL of rtl/ at 16:30 UTC, 6-bit planned tuning
curve at fast, 47 MHz coarse LSB, 0.74 MHz fine step), sweep target
12.755 GHz with count error -1: the fine search ends at code 116 of coarse
48, the re-centre steps to coarse 49, whose right code is about 50, and its
3-bit search, placed from the prediction, spans codes 16 to 32 and ends at 30.
Injection turns on 16.6 MHz off (the sweep's worst turn-on detuning, against
the 8.1 MHz of the budget), acquire walks 20 codes and the phase slips at the
hand-over to weak injection.

**Cause.** The prediction takes the ratio of two band-pick errors of a few
counts each (6.25 MHz a count at Wf = 128), extrapolated one band beyond the
pair, so one count of quantisation or of count error moves it by 8 codes or
more, while the 3-bit search reaches only 16 codes either side.

**Fix.** None in the RTL yet; the sweep's point stays a listed miss. The
re-centred search needs a window as wide as the prediction's error at a
count error of one (or a prediction from the end code and the band step,
116 - LSB/step, which needs no count).
