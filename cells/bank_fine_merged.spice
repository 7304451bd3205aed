* =============================================================================
* bank_fine_merged.spice      fine bank, static units merged
* =============================================================================
* Same circuit as bank_fine with the units that hold their code in a run
* merged into two instances with m; identical parallel units under a constant
* control behave as one. A window of 16 units keeps its own controls.
* Parameters: non units held on, noff units held off, non + 16 + noff = 128.
* The held units' inverters are left out; their outputs are the rails they
* tie to (vss on, vdig off). A group of none is held as 1e-6 of a unit.

.subckt bank_fine_merged tp tn
+ fw0
+ fw1
+ fw2
+ fw3
+ fw4
+ fw5
+ fw6
+ fw7
+ fw8
+ fw9
+ fw10
+ fw11
+ fw12
+ fw13
+ fw14
+ fw15
+ vdd vdig vss
+ non=56 noff=56

* ---- coupler -------------------------------------------------------------------
* 135 fF each side; fx swings about 0.7 of the tank, so the MOS units see
* 0.3 V and stay on one side of threshold in each state
Xcsp    tp      fx_p    cap_cmim        w=9.5u  l=9.5u  m=1
Xcsn    tn      fx_n    cap_cmim        w=9.5u  l=9.5u  m=1

* ---- fx level ------------------------------------------------------------------
* vfx = 0.55 vdd from a kit rppd divider (15 uA), 40 kohm to each fx: the
* gates' peak stays under 1.32 V at fast, their trough above threshold at slow
Xrft    vdd     vfx     vss     rppd    w=0.5e-6        l=67.5e-6       m=1     b=0
Xrfb    vfx     vss     vss     rppd    w=0.5e-6        l=82.5e-6       m=1     b=0
Xcfx    vfx     vss     cap_cmim        w=10u   l=10u   m=1
Xrbp    vfx     fx_p    vss     rppd    w=0.5e-6        l=60e-6 m=1     b=0
Xrbn    vfx     fx_n    vss     rppd    w=0.5e-6        l=60e-6 m=1     b=0

* ---- wire ----------------------------------------------------------------------
* fx rails along 128 units
Xwfp    fx_p    vss     cparasitic      C=20f
Xwfn    fx_n    vss     cparasitic      C=20f
Xwtp    tp      vss     cparasitic      C=4f
Xwtn    tn      vss     cparasitic      C=4f
Xwfx    vfx     vss     cparasitic      C=5f

* ---- held units ----------------------------------------------------------------
Xuon    fx_p    fx_n    vss     vss     fine_unit       m={max(non,1e-6)}
Xuoff   fx_p    fx_n    vdig    vss     fine_unit       m={max(noff,1e-6)}

* ---- window drivers ------------------------------------------------------------
Xd0     s0      fw0     vdig    vss     sg13g2_inv_1
Xd1     s1      fw1     vdig    vss     sg13g2_inv_1
Xd2     s2      fw2     vdig    vss     sg13g2_inv_1
Xd3     s3      fw3     vdig    vss     sg13g2_inv_1
Xd4     s4      fw4     vdig    vss     sg13g2_inv_1
Xd5     s5      fw5     vdig    vss     sg13g2_inv_1
Xd6     s6      fw6     vdig    vss     sg13g2_inv_1
Xd7     s7      fw7     vdig    vss     sg13g2_inv_1
Xd8     s8      fw8     vdig    vss     sg13g2_inv_1
Xd9     s9      fw9     vdig    vss     sg13g2_inv_1
Xd10    s10     fw10    vdig    vss     sg13g2_inv_1
Xd11    s11     fw11    vdig    vss     sg13g2_inv_1
Xd12    s12     fw12    vdig    vss     sg13g2_inv_1
Xd13    s13     fw13    vdig    vss     sg13g2_inv_1
Xd14    s14     fw14    vdig    vss     sg13g2_inv_1
Xd15    s15     fw15    vdig    vss     sg13g2_inv_1

* ---- window units --------------------------------------------------------------
Xu0     fx_p    fx_n    s0      vss     fine_unit
Xu1     fx_p    fx_n    s1      vss     fine_unit
Xu2     fx_p    fx_n    s2      vss     fine_unit
Xu3     fx_p    fx_n    s3      vss     fine_unit
Xu4     fx_p    fx_n    s4      vss     fine_unit
Xu5     fx_p    fx_n    s5      vss     fine_unit
Xu6     fx_p    fx_n    s6      vss     fine_unit
Xu7     fx_p    fx_n    s7      vss     fine_unit
Xu8     fx_p    fx_n    s8      vss     fine_unit
Xu9     fx_p    fx_n    s9      vss     fine_unit
Xu10    fx_p    fx_n    s10     vss     fine_unit
Xu11    fx_p    fx_n    s11     vss     fine_unit
Xu12    fx_p    fx_n    s12     vss     fine_unit
Xu13    fx_p    fx_n    s13     vss     fine_unit
Xu14    fx_p    fx_n    s14     vss     fine_unit
Xu15    fx_p    fx_n    s15     vss     fine_unit

.ends bank_fine_merged
