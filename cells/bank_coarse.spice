* =============================================================================
* bank_coarse.spice           binary coarse bank, six bits
* =============================================================================

.subckt bank_coarse tp tn c0 c1 c2 c3 c4 c5 vdd vdig vss

* ---- drivers -------------------------------------------------------------------
Xd0     s0      c0      vdig    vss     sg13g2_buf_1
Xd1     s1      c1      vdig    vss     sg13g2_buf_1
Xd2     s2      c2      vdig    vss     sg13g2_buf_1
Xd3     s3      c3      vdig    vss     sg13g2_buf_1
Xd4     s4      c4      vdig    vss     sg13g2_buf_1
Xd5     s5      c5      vdig    vss     sg13g2_buf_1

* ---- on level ------------------------------------------------------------------
* vlo = 0.07 vdd (11 uA): a unit's switch nodes sit there when it is on, so
* their swing across the switch stays above vss
Xrlt    vdd     vlo     vss     rppd    w=0.5e-6        l=180e-6        m=1     b=0
Xrlb    vlo     vss     vss     rppd    w=0.5e-6        l=13e-6 m=1     b=0
Xclo    vlo     vss     cap_cmim        w=10u   l=10u   m=1

* ---- units ---------------------------------------------------------------------
* one unit is about 40 MHz near 12.8 GHz at tt (44 at slow, 36 at fast, with
* the MIM); m scales every device of the unit
Xu0     tp      tn      s0      vlo     vdd     vss     coarse_unit     m=1
Xu1     tp      tn      s1      vlo     vdd     vss     coarse_unit     m=2
Xu2     tp      tn      s2      vlo     vdd     vss     coarse_unit     m=4
Xu3     tp      tn      s3      vlo     vdd     vss     coarse_unit     m=8
Xu4     tp      tn      s4      vlo     vdd     vss     coarse_unit     m=16
Xu5     tp      tn      s5      vlo     vdd     vss     coarse_unit     m=32

* ---- wire ----------------------------------------------------------------------
* tank rails across the bank
Xwp     tp      vss     cparasitic      C=8f
Xwn     tn      vss     cparasitic      C=8f
Xw0     s0      vss     cparasitic      C=2f
Xw1     s1      vss     cparasitic      C=2f
Xw2     s2      vss     cparasitic      C=2f
Xw3     s3      vss     cparasitic      C=3f
Xw4     s4      vss     cparasitic      C=4f
Xw5     s5      vss     cparasitic      C=6f
Xwl     vlo     vss     cparasitic      C=6f

.ends bank_coarse
