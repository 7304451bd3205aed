nevquad injection strength deck
* =============================================================================
* adler.cir                      tank and loads, injected current sensed
* =============================================================================
* The tank at fixed codes with every load it has in the chip (the shared
* tank_loads, its copy in the run folder with a 0 V sense source in series
* with each injpair collector, written by adler.py). The reference runs from
* ref_start, strong; inj_weak goes high at weak_at. adler.py writes
* corner.spice and adler_params.spice into the run folder and runs this
* deck there.
*
* Parameters from adler_params.spice:
*   vdd_run vdig_run       supplies of the corner
*   c0v ... c5v            coarse code, each bit 0 or vdig_run
*   amp0v amp1v amp2v      tail DAC code, each bit 0 or vdig_run
*   wsel0v wsel1v          weak fraction, each bit 0 or vdig_run
*   fw0v ... fw15v         the 16 window units of the fine bank, 0 or vdig_run
*   fine_non fine_noff     merged fine units held on and off
*   weak_at                inj_weak rises here
*   tref ref_edge ref_start   reference
*   t_stop step_max        end of run, largest time step

.include corner.spice
.include adler_params.spice

* ---- supplies ------------------------------------------------------------------
vvdd    vdd     0       {vdd_run}
vvdig   vdig    0       {vdig_run}
vvbench vbench  0       {vdig_run}
vvss    vss     0       0

* ---- bias and static controls --------------------------------------------------
xbias   vdig    nbias   vdd     vss     bias
vc0     c0      0       {c0v}
vc1     c1      0       {c1v}
vc2     c2      0       {c2v}
vc3     c3      0       {c3v}
vc4     c4      0       {c4v}
vc5     c5      0       {c5v}
vamp0   amp0    0       {amp0v}
vamp1   amp1    0       {amp1v}
vamp2   amp2    0       {amp2v}
vwsel0  wsel0   0       {wsel0v}
vwsel1  wsel1   0       {wsel1v}
vfw0    fw0     0       {fw0v}
vfw1    fw1     0       {fw1v}
vfw2    fw2     0       {fw2v}
vfw3    fw3     0       {fw3v}
vfw4    fw4     0       {fw4v}
vfw5    fw5     0       {fw5v}
vfw6    fw6     0       {fw6v}
vfw7    fw7     0       {fw7v}
vfw8    fw8     0       {fw8v}
vfw9    fw9     0       {fw9v}
vfw10   fw10    0       {fw10v}
vfw11   fw11    0       {fw11v}
vfw12   fw12    0       {fw12v}
vfw13   fw13    0       {fw13v}
vfw14   fw14    0       {fw14v}
vfw15   fw15    0       {fw15v}

* ---- tank ------------------------------------------------------------------------
xtank   tp      tn      c0      c1      c2      c3      c4      c5
+       amp0    amp1    amp2    vdig    nbias   vdd     vdig    vss     tank_core
xfine   tp      tn
+       fw0     fw1     fw2     fw3     fw4     fw5     fw6     fw7
+       fw8     fw9     fw10    fw11    fw12    fw13    fw14    fw15
+       vdd     vdig    vss     bank_fine_merged non={fine_non} noff={fine_noff}

* ---- tank loads: the chip's, shared with the osc bench ---------------------------
xloads  tp      tn      ref     inj_en  inj_weak wsel0  wsel1   amp0    amp1    amp2
+       vdig    vss     vss     amp_hi  nbias   vdd     vdig    vss     tank_loads

* ---- logic controls through kit buffers ------------------------------------------
vinj    inj_src 0       {vdig_run}
xinjb   inj_en  inj_src vbench  vss     sg13g2_buf_1
vweak   weak_src 0      pwl(0 0 {weak_at} 0 {weak_at+50p} {vdig_run})
xweakb  inj_weak weak_src vbench vss    sg13g2_buf_1

* ---- reference ------------------------------------------------------------------------
* 40 ps edges through two kit inverters
vref    ref_src 0       pulse(0 {vdig_run} {ref_start} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
xrefa   ref_inv ref_src vbench  vss     sg13g2_inv_2
xrefb   ref     ref_inv vbench  vss     sg13g2_inv_4
xrefw   ref     vss     cparasitic C=20f

* ---- run ---------------------------------------------------------------------------------
* start-up kick: charge across the tank, no current in the coil
ikick   tp      tn      pwl(0 0 5e-12 10e-3 25e-12 10e-3 30e-12 0)
* KLU: about four times faster than SPARSE on this deck (1 ns at tt: 19 s against 73 s)
.options method=trap minbreak=1e-14 klu
.tran {step_max} {t_stop} 0 {step_max}

.control
set wr_singlescale
set numdgt=12
run
rusage time
let pulse = v(xloads.pulse_p) - v(xloads.pulse_n)
* currents into injpair's collectors, from tp and tn
let ic_p  = i(v.xloads.vsensep)
let ic_n  = i(v.xloads.vsensen)
wrdata adler.dat v(tp) v(tn) ic_p ic_n pulse v(ref) v(inj_weak)
* quit: in batch mode the .tran card would run a second time
quit
.endc
.end
