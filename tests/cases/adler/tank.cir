ideal injected tank
* =============================================================================
* tank.cir                       ideal LC tank with pulse injection
* =============================================================================
* A check of Adler's factor, not a block of the IP: each side an ideal L, C
* and R to vdd, a tanh negative conductance across, and the injection as two
* ideal sinks that share a tail, one pulse a reference period (a pair
* steered by a pulse). tests/test_loop_adler.py writes params.spice into the
* run folder:
*   l_side c_side r_side   a side's coil, capacitance, loss
*   g_neg v_lim            negative conductance, small signal, and its knee
*   i_tail width edge      injection tail, pulse width and edges
*   tref t_start t_stop    reference period, first pulse, end of run

.include params.spice

vdd     vdd     0       1.5
lp      vdd     tp      {l_side}
ln      vdd     tn      {l_side}
cp      tp      0       {c_side}
cn      tn      0       {c_side}
rp      vdd     tp      {r_side}
rn      vdd     tn      {r_side}
* current from tp to tn: negative resistance, limited
bneg    tp      tn      i = -{g_neg}*{v_lim}*tanh((v(tp)-v(tn))/{v_lim})

* ---- injection: sinks from tp and tn, sensed ---------------------------------
vsp     tp      cp_     0
vsn     tn      cn_     0
ip      cp_     0       pulse(0 {i_tail} {t_start} {edge} {edge} {width-edge} {tref})
in      cn_     0       pulse({i_tail} 0 {t_start} {edge} {edge} {width-edge} {tref})

* start-up kick across the tank
ikick   tp      tn      pwl(0 0 5e-12 1e-3 25e-12 1e-3 30e-12 0)
.options method=trap
.tran 1p {t_stop} 0 1p

.control
set wr_singlescale
set numdgt=10
run
let ic_p = i(vsp)
let ic_n = i(vsn)
wrdata tank.dat v(tp) v(tn) ic_p ic_n
quit
.endc
.end
