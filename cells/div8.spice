* =============================================================================
* div8.spice                  clearable CML divide-by-8 with CMOS taps
* =============================================================================
* A clock driver, on only with en, drives the first stage from div8buf's
* outputs; every stage takes its clock through its own level shift. run
* (en and not clr) opens the series switches between the latch tails and
* their emitters: the tail gates stay on nbias, so the shared bias line
* takes no gate charge. pull holds each stage's HV clear pull-down on from
* clr until six buffer delays after the tails return, and is off while div8
* is off. s2 clocks the counter through a kit buf_4.

.subckt div8 in_p in_n clr en s0 s1 s2 nbias vdd vdig vss

* ---- enable, run and clear pull ------------------------------------------------
xenable  enable   en       vdig     vss      sg13g2_buf_1
xenbar   en_n     en       vdig     vss      sg13g2_inv_1
xclear   clear    clr      vdig     vss      sg13g2_buf_1
* run: tails on while enabled and not clearing; a buf_4 drives the six
* enable switches' 120 um of gate (a nor2_1 alone took 2 ns at tt)
xrun     runb     clear    en_n     vdig     vss      sg13g2_nor2_1
xrunbuf  run      runb     vdig     vss      sg13g2_buf_4
* pull delay: six buffers, about 0.5 ns at ss, the stages' return time
xpd1     cd1      clear    vdig     vss      sg13g2_buf_1
xpd2     cd2      cd1      vdig     vss      sg13g2_buf_1
xpd3     cd3      cd2      vdig     vss      sg13g2_buf_1
xpd4     cd4      cd3      vdig     vss      sg13g2_buf_1
xpd5     cd5      cd4      vdig     vss      sg13g2_buf_1
xpd6     cd6      cd5      vdig     vss      sg13g2_buf_1
xpany    anyn     clear    cd6      vdig     vss      sg13g2_nor2_1
xpinv    any      anyn     vdig     vss      sg13g2_inv_1
xpull    pull     any      enable   vdig     vss      sg13g2_and2_1
* estimated wire, 5 fF a logic node: without it the buffers' Miller kick
* put 0.1 V over vdig at ff
XCl1     enable   vss  cparasitic C=5f
XCl2     en_n     vss  cparasitic C=5f
XCl3     clear    vss  cparasitic C=5f
XCl4     run      vss  cparasitic C=5f
XCl15    runb     vss  cparasitic C=5f
XCl5     cd1      vss  cparasitic C=5f
XCl6     cd2      vss  cparasitic C=5f
XCl7     cd3      vss  cparasitic C=5f
XCl8     cd4      vss  cparasitic C=5f
XCl9     cd5      vss  cparasitic C=5f
XCl10    cd6      vss  cparasitic C=5f
XCl11    anyn     vss  cparasitic C=5f
XCl12    any      vss  cparasitic C=5f
XCl13    pull     vss  cparasitic C=5f

* ---- clock driver: npn13G2 pair, Nx=2, 2.4 mA into 180 ohm, 0.43 V a side ------
* its loads sit at vdd, so the first stage's clock comes down by its own
* level shift as the later stages' do; no common load
XRk1     vdd      ck_p     vss  rppd w=2e-6 l=1.1e-6 m=1 b=0
XRk2     vdd      ck_n     vss  rppd w=2e-6 l=1.1e-6 m=1 b=0
XQk1     ck_n     in_p     ek   vss  npn13G2 Nx=2
XQk2     ck_p     in_n     ek   vss  npn13G2 Nx=2
* enable switch, 48 um: 40 mV at 2.4 mA; off while div8 is off
XMke     ek       enable   ekt  vss  sg13_lv_nmos w=48u l=0.13u ng=16 m=1
* tail: 24 units of 100 uA
XMkt     ekt      nbias    vss  vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=24
* DC path, 31 kohm: the emitter node floats while off, and the operating
* point's first Newton step gave NaN in an HBT's self-heating
XRke     ek       vss      vss  rppd w=0.5e-6 l=59.4e-6 m=1 b=0
* estimated wire to the first stage's level shifts, 10 fF
XCk1     ck_p     vss  cparasitic C=10f
XCk2     ck_n     vss  cparasitic C=10f

* ---- divider chain ------------------------------------------------------------
xstage0  ck_p     ck_n     pull     run      d0_p     d0_n     nbias  vdd  vss
+        cml_div2
xstage1  d0_p     d0_n     pull     run      d1_p     d1_n     nbias  vdd  vss
+        cml_div2
xstage2  d1_p     d1_n     pull     run      d2_p     d2_n     nbias  vdd  vss
+        cml_div2

* ---- CMOS taps ----------------------------------------------------------------
xtap0    d0_p     d0_n     s0       nbias    vdd      vdig   vss            cml2cmos
xtap1    d1_p     d1_n     s1       nbias    vdd      vdig   vss            cml2cmos
xtap2    d2_p     d2_n     s2i      nbias    vdd      vdig   vss            cml2cmos
* kit buf_4 behind the counter's tap: an inv_1 left s2 a 0.1 to 0.9 V
* triangle at ss into tspc_cnt's clock and its wire
xs2buf   s2       s2i      vdig     vss      sg13g2_buf_4
XCl14    s2i      vss  cparasitic C=5f

* ---- starting guesses for the off state (en and the stages' tails off) -----------
* without them the operating point at tt stopped on a time step too small
.nodeset v(ck_p)=1.5 v(ck_n)=1.5 v(ek)=0.5 v(ekt)=0.0
.nodeset v(d0_p)=1.47 v(d0_n)=1.5 v(d1_p)=1.47 v(d1_n)=1.5 v(d2_p)=1.47 v(d2_n)=1.5
.nodeset v(enable)=0 v(en_n)=1.2 v(clear)=1.2 v(runb)=0 v(run)=0 v(anyn)=0 v(any)=1.2 v(pull)=0
.nodeset v(cd1)=1.2 v(cd2)=1.2 v(cd3)=1.2 v(cd4)=1.2 v(cd5)=1.2 v(cd6)=1.2
.nodeset v(s0)=0 v(s1)=0 v(s2i)=0 v(s2)=0

.ends div8
