* =============================================================================
* winsync.spice                  count window and early/late re-timing bench
* =============================================================================
* Reference through kit inverters into refdiv8 and winsync. A kit flop on the
* buffered clk_lg launches gate_d as the logic would: open for 8 logic cycles
* (W = 64) and later for 16 (W = 128). early_d and late_d change every
* reference cycle but one, in patterns of 7 and 5 cycles.
* measure.py counts reference edges inside the re-timed gate, finds the
* state-4 edges from s2, and reports setup and hold margins; in a run folder:
*   ngspice -b benches/winsync/winsync.spice
*   python3 measure.py winsync winsync.dat

.include ../lib/header_tt.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/cells/refdiv8.spice
.include ../../build/cells/winsync.spice

* ---- supplies ----------------------------------------------------------------
Vdig  vdig  0  {vdig}
Vss   vss   0  0

* ---- reference: 800 MHz, 40 ps edges, two kit inverters ----------------------
.param tref = 1.25n
Vref  refp  0  pulse(0 1.2 0 40p 40p {tref/2-40p} {tref})
xir1  refm  refp  vdig vss  sg13g2_inv_2
xir2  ref   refm  vdig vss  sg13g2_inv_4
XCwr  ref   vss   cparasitic C=20f

* ---- reset: released at 4 ns -------------------------------------------------
Vrst  rstp  0  pwl(0 0 4n 0 4.04n 1.2)
xbrs  rst_n rstp  vdig vss  sg13g2_buf_1

* ---- devices under test ------------------------------------------------------
xdiv  ref rst_n clk_lg s0 s1 s2 vdig vss  refdiv8
xws   ref s0 s1 s2 gate_d early_d late_d gate early late vdig vss  winsync

* ---- the logic: clock tree root, launch flop (reset with refdiv8), buffer ----
xtree ck_lg  clk_lg  vdig vss  sg13g2_buf_4
XCwt  ck_lg  vss     cparasitic C=30f
* gate program: mid logic cycle, open 8 cycles, later 16
Vprog progp 0  pwl(0 0 30.1n 0 30.14n 1.2 110.1n 1.2 110.14n 0
+                  150.1n 0 150.14n 1.2 310.1n 1.2 310.14n 0)
xbpg  prog   progp   vdig vss  sg13g2_buf_1
xlau  gq gq_n ck_lg prog rst_n vdig vss  sg13g2_dfrbp_1
xbgd  gate_d gq      vdig vss  sg13g2_buf_1
XCwg  gate_d vss     cparasitic C=20f

* ---- early/late source: a change every reference cycle but one ------------
* Changes sit mid-cycle. early_d repeats every 7 cycles and late_d every 5, so
* the state-4 edges, 8 cycles apart, take both values of each.
Vep   earlyp 0  pwl(0 0 0.60n 0 0.64n 1.2 1.85n 1.2 1.89n 0 3.10n 0
+ 3.14n 1.2 4.35n 1.2 4.39n 0 5.60n 0 5.64n 1.2 6.85n 1.2 6.89n 0 8.75n 0) r=0
Vlp   latep  0  pwl(0 0 0.60n 0 0.64n 1.2 1.85n 1.2 1.89n 0 3.10n 0
+ 3.14n 1.2 4.35n 1.2 4.39n 0 6.25n 0) r=0
xbe   early_d earlyp vdig vss  sg13g2_buf_1
xbl   late_d  latep  vdig vss  sg13g2_buf_1
XCwe  early_d vss    cparasitic C=20f
XCwl  late_d  vss    cparasitic C=20f

* ---- next stages: div8's gate input and the logic's inputs -------------------
xlg   og  gate   vdig vss  sg13g2_buf_1
xle   oe  early  vdig vss  sg13g2_buf_1
xll   ol  late   vdig vss  sg13g2_buf_1

* largest step 25 ps: the 10 ps run's counts and changes, margins within
* 11 ps, 61 % of its CPU (tt, side by side)
.control
tran 5p 340n 0 25p
let dpin  = v(xws.dg)
let ckpin = v(xws.ckw)
let d2pin = v(xdiv.d2)
let ckrpin = v(xdiv.ckr)
set wr_singlescale
set wr_vecnames
wrdata winsync.dat vdig ref s2 gate_d gate early_d early late_d late dpin ckpin d2pin ckrpin
meas tran idig_avg avg i(Vdig) from=20n to=330n
.endc
.end
