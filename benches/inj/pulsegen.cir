nevquad pulse generator bench
* =============================================================================
* pulsegen.cir                   pulse width, strobes, dead band, both modes
* =============================================================================
* pulsegen driving injpair (collectors on vdd) and elflop's strobe inputs,
* the reference through kit inverters; strong until weak_at, weak after.
* run.py writes corner.spice and inj_params.spice (vdd_run, vdig_run,
* weak_at, t_stop) into the run folder and runs this deck there.

.include corner.spice
.include inj_params.spice

vvdd    vdd     0       {vdd_run}
vvdp    vdd_p   0       {vdd_run}
vvdig   vdig    0       {vdig_run}
vvbench vbench  0       {vdig_run}
vvss    vss     0       0
xbias   vdig    nbias   vdd     vss     bias

* ---- reference and controls through kit cells ------------------------------------
vref    ref_src 0       pulse(0 {vdig_run} 0.2n 40p 40p 585p 1.25n)
xrefa   ref_inv ref_src vbench  vss     sg13g2_inv_2
xrefb   ref     ref_inv vbench  vss     sg13g2_inv_4
vinj    inj_src 0       {vdig_run}
xinjb   inj_en  inj_src vbench  vss     sg13g2_buf_1
vweak   weak_src 0      pwl(0 0 {weak_at} 0 {weak_at+50p} {vdig_run})
xweakb  weak    weak_src vbench vss     sg13g2_buf_1

* ---- device and its loads ---------------------------------------------------------
xpulse  ref     inj_en  weak    pulse_p pulse_n lead_p  lead_n  trail_p trail_n
+       refout  nbias   vdd_p   vdig    vss     pulsegen
xinject vdd     vdd     pulse_p pulse_n vdig    weak    vdig    vss     vdig    vss
+       vss     nbias   vdd     vdig    vss     injpair
xflop   vdd     vdd     vdd     vdd     lead_p  lead_n  trail_p trail_n
+       early_p early_n late_p  late_n  nbias   vdd     vss     elflop
xrefw   refout  vss     cparasitic C=5f

.options method=trap
.tran 0.5p {t_stop} 0 0.5p

.control
set wr_singlescale
set numdgt=12
run
rusage time
let pulse = v(pulse_p) - v(pulse_n)
let lead  = v(lead_p) - v(lead_n)
let trail = v(trail_p) - v(trail_n)
let ipulse = -i(vvdp)
wrdata pulsegen.dat pulse lead trail v(ref) ipulse
write nodes.raw
quit
.endc
.end
