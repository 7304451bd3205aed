# logic: slip at injection turn-on locks late after the weak hand-over

The first cut of the strong-to-weak hand-over (tests/logic/function_tb.sv,
case "slip at turn-on": both decisions read late for the first 12 cycles of
injection) locked 4027 ns after rst_n, past the 4 us the case allows; every
other case passed.

Cause: acquire walks two codes a step toward the wrong side during the slip
(6 codes), and the first reversal hands over to weak injection there. The
weak loop then walked back under the locked-mode rule, one code per 16
cycles of agreement, and on entering the dead band stepped two extra codes
(an assumed width of 4), one of them out of the band and back.

Fix (rtl/track.sv): until the null is first seen after the hand-over, a step
takes 8 cycles of agreement (16 after it); the dead band's width starts at
2 codes (one extra code) and is set to twice the codes found dead when
every extra code is dead.
The same case now locks at 3257 ns; the nominal plant at 2582 ns.
