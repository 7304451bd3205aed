* =============================================================================
* div8.spice                    divide-by-8 behind its gated tank buffer
* =============================================================================
* The tank stand-in (a differential sine through 100 ohm a side, as in the
* counter bench) drives div8buf; div8 turns on at 1 ns, clears until 2 ns,
* and div8buf's gate opens at 4.5 ns for n_cyc oscillator cycles through a
* kit buf_4, as the window drives it. tspc_cnt loads s2. run.py writes the
* values between the two rules below, runs the deck and measures; with
* signoff's samples each run is one mismatch sample.

* ---- run values ---------------------------------------------------------------
.include ../lib/header_tt.spice
.include ../../build/cells/cells.spice
.include ../../cells/div8.spice
.param f_osc = 14.0e9
.param n_cyc = 28
* ---- end of run values ----------------------------------------------------------

.param swing = 0.42
.param vsrc  = {1.03*swing}
.param rsrc  = 100
.param ton   = 1n
.param tclr  = 2n
.param topen = 4.5n
.param tshut = {topen + n_cyc/f_osc}
.param tstop = {tshut + 1.5n}

* ---- supplies and bias: one source a block ------------------------------------------
Vbias  vddb   0  {vdd}
Vbuf   vddf   0  {vdd}
Vdiv   vddd   0  {vdd}
Vdig   vdig   0  {vdig}
Vss    vss    0  0
Vten   vten   0  0.5
xbias  vdig nbias vddb vss  bias
* the rest of the chip's 290 tail units hold their gate charge on nbias
XMten  vten nbias vss vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=290

* ---- tank stand-in -------------------------------------------------------------
Vtp    tps    0  sin({vdd} {vsrc} {f_osc} 0 0 0)
Vtn    tns    0  sin({vdd} {vsrc} {f_osc} 0 0 180)
Rtp    tps    tp {rsrc}
Rtn    tns    tn {rsrc}

* ---- controls: 40 ps edges through kit buffers, as the logic drives them ----------
Ven    ens    0  pwl(0 0 {ton} 0 {ton+40p} {vdig})
Vclr   clrs   0  pwl(0 {vdig} {tclr} {vdig} {tclr+40p} 0)
Vgate  gates  0  pwl(0 0 {topen} 0 {topen+40p} {vdig} {tshut} {vdig} {tshut+40p} 0)
xben   en     ens    vdig vss  sg13g2_buf_1
xbcl   clr    clrs   vdig vss  sg13g2_buf_1
xbgt   gate   gates  vdig vss  sg13g2_buf_4
XCwe   en     vss    cparasitic C=20f
XCwc   clr    vss    cparasitic C=20f
XCwg   gate   vss    cparasitic C=10f

* ---- buffer, divider and the counter ------------------------------------------------
xbuf   tp tn gate o_p o_n nbias vddf vss  div8buf
xdiv8  o_p o_n clr en c0 c1 c2 nbias vddd vdig vss  div8
xcnt   c2 clr c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 vdig vss  tspc_cnt
XCw0   c0     vss    cparasitic C=20f
XCw1   c1     vss    cparasitic C=20f
XCw2   c2     vss    cparasitic C=20f

.option rshunt=1e9
.option method=gear
.tran {1/(20*f_osc)} {tstop} 0 {1/(20*f_osc)}
.meas tran i_buf_shut avg i(Vbuf) from=0.5n to={ton}
.meas tran i_buf_open avg i(Vbuf) from={topen+0.5n} to={tshut}
.meas tran i_div_off  avg i(Vdiv) from=0.5n to={ton}
.meas tran i_div_on   avg i(Vdiv) from={topen+0.5n} to={tshut}

.control
run
let osc = v(o_p) - v(o_n)
let d0 = v(xdiv8.d0_p) - v(xdiv8.d0_n)
let d1 = v(xdiv8.d1_p) - v(xdiv8.d1_n)
let d2 = v(xdiv8.d2_p) - v(xdiv8.d2_n)
set wr_singlescale
set wr_vecnames
wrdata div8.dat osc d0 d1 d2 gate clr en c0 c1 c2
quit
.endc
.end
