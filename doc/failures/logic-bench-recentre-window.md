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

**Fix (rtl/band_search.sv), of the cause upstream.** The re-centre itself is
unchanged; what sent these points to it was a coarse search that ended one
or two bands off after a short-window decision (logic-coarse-short-window.md).
With the 16-code search over Wc = 64 the sweep's points need no re-centre at
any corner and pass; the worst turn-on detuning over the sweeps is
14.53 MHz (fast). A prediction from the end code and the band step, which
needs no count, is not built; a point that needs a re-centre still takes the
3-bit window of the prediction.
