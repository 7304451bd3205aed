nevquad injection bench
* =============================================================================
* inj.cir                        tank with its loads, pulses, strong and weak
* =============================================================================
* The tank at fixed codes with every load it has in the chip (the shared
* tank_loads: pulsegen into injpair, qdiv with both lanes, elflop with its
* converters, div8buf, ampdet). run.py writes corner.spice and
* inj_params.spice into the run folder and runs this deck there.
*
* Parameters from inj_params.spice:
*   vdd_run vdig_run       supplies of the corner
*   c0v ... c5v            coarse code, each bit 0 or vdig_run
*   amp0v amp1v amp2v      tail DAC code, each bit 0 or vdig_run
*   wsel0v wsel1v          weak fraction, each bit 0 or vdig_run
*   fw0v ... fw15v         the 16 window units of the fine bank, 0 or vdig_run
*   fine_non fine_noff     merged fine units held on and off
*   inject                 1: reference edges run; 0: reference held high
*   pulses pulses_off      1: inj_en high (pulses) until pulses_off; 0: strobes only
*   weak_before weak_at    inj_weak (0 or 1) before weak_at, its inverse after
*   tref ref_edge ref_start step_edge step_size   reference, stepped at step_edge
*   t_stop step_max        end of run, largest time step

.include corner.spice
.include inj_params.spice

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
vinj    inj_src 0       pwl(0 {pulses*vdig_run} {pulses_off} {pulses*vdig_run}
+                           {pulses_off+50p} 0)
xinjb   inj_en  inj_src vbench  vss     sg13g2_buf_1
vweak   weak_src 0      pwl(0 {weak_before*vdig_run} {weak_at} {weak_before*vdig_run}
+                           {weak_at+50p} {(1-weak_before)*vdig_run})
xweakb  inj_weak weak_src vbench vss    sg13g2_buf_1

* ---- reference ------------------------------------------------------------------------
* held high with inject = 0; otherwise 40 ps edges through two kit inverters,
* moved by step_size from step_edge on
vrefa   ref_a   0       pulse(0 {vdig_run} {ref_start} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
vrefb   ref_b   0       pulse(0 {vdig_run} {ref_start+step_size} {ref_edge} {ref_edge} {tref/2-ref_edge} {tref})
bref    ref_src 0       v = {inject} > 0.5 ? (time < {step_edge-tref/4} ? v(ref_a) : v(ref_b)) : {vdig_run}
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
let vd    = v(tp) - v(tn)
let pulse = v(xloads.pulse_p) - v(xloads.pulse_n)
let lane  = v(xloads.ck0) - v(xloads.ck180)
wrdata inj.dat vd pulse v(ref) v(xloads.early_d) v(xloads.late_d) lane v(inj_weak)
* quit: in batch mode the .tran card would run a second time
quit
.endc
.end
