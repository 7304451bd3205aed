# Held code one past the tracking margin after a search near it

**Seen in.** The lock-time sweep at 1 MHz steps over 12.48 to 13.12 GHz on
the RTL of commit 596337c (plant model, slow parameters, 1923 runs,
`python3 -m model.sweep`, run build/wip/logic/sweep1_slow): 13.041 GHz with
count error -1 failed its hold, the fine code reaching 113 after lock. The
band pick read band 15 at +4 counts and band 16 at -4 (true +4.75 and -2.33,
the count error taking one from each) and kept 15 on the tie. The fine
search ended at 107, inside [16, 112], with the null at 110.8 under
injection, and the weak tracker stepped to 113 three cycles after lock
before the centring moved it back to 109 to 111. Every other run passed.

**Cause.** The margin was judged on the search's end code, while the held
code follows the null, which lies up to a few codes away (the 2 Wf count's
error, the trim) and moves a code or two more in the dead band and the
centring's probes. A pick misled by a count error leaves the null far from
fine 64 in the band it keeps.

**Fix (rtl/band_search.sv).** A code outside [22, 106] moves to the next band
(the re-centre); at the last band a code within [16, 112] is still kept.
The slow sweep at 1 MHz then reads no failure and a worst lock time of
3.170 us, the 13.041 GHz case re-centred to band 16 at fine 42 (run
build/wip/logic/sweep2_slow, plant model and RTL of commit 48316fe).
