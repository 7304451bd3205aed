* =============================================================================
* div8.spice                  clearable CML divide-by-8 with CMOS taps
* =============================================================================
* s0 and s1 are read only after the window closes and the stages stop, so
* their converters need a correct static level; s2 clocks the counter and
* makes full CMOS edges at 1.6 GHz. en opens the series switches between
* every latch tail and its emitters: the tail gates stay on nbias, so the
* shared bias line takes no gate charge when the divider turns on. The
* level-shift sinks and the taps stay biased (0.9 mA from vdd).

.subckt div8 in_p in_n clr en s0 s1 s2 nbias vdd vdig vss

* ---- clear and enable buffers --------------------------------------------------
xclear   clear    clr      vdig     vss      sg13g2_buf_1
xenable  enable   en       vdig     vss      sg13g2_buf_1

* ---- divider chain ------------------------------------------------------------
xstage0  in_p     in_n     clear    enable   d0_p     d0_n     nbias  vdd  vss
+        cml_div2
xstage1  d0_p     d0_n     clear    enable   d1_p     d1_n     nbias  vdd  vss
+        cml_div2
xstage2  d1_p     d1_n     clear    enable   d2_p     d2_n     nbias  vdd  vss
+        cml_div2

* ---- CMOS taps ----------------------------------------------------------------
xtap0    d0_p     d0_n     s0       nbias    vdd      vdig   vss            cml2cmos
xtap1    d1_p     d1_n     s1       nbias    vdd      vdig   vss            cml2cmos
xtap2    d2_p     d2_n     s2       nbias    vdd      vdig   vss            cml2cmos

.ends div8
