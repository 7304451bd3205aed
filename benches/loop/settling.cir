nevquad settling run: behavioural blocks fitted at the corner, real logic
* =============================================================================
* settling.cir                   closed loop on fitted behavioural blocks
* =============================================================================
* The oscillator, pulse generator, injection, dividers, elflop and bank are
* behavioural, each value fitted to a transistor run at the corner; the
* reference buffer is kit inverters and the logic is the RTL (loop_cosim.vvp
* in the run folder). run.py writes corner.spice and loop_params.spice there.
*
* Parameters from loop_params.spice:
*   vdd_run vdig_run           supplies of the corner
*   coarse_fit band_fit        coarse code of the fitted band and its
*                              frequency at fine 0, MHz
*   coarse_lsb                 spacing of the other bands, MHz (never
*                              selected in a start-in-track run)
*   fine_step fine_curve       f = band_fit - fine_step c + fine_curve c^2, MHz
*   gain_strong gain_weak      per-pulse gain g = 1 - exp(-T_ref/tau_step)
*                              in each strength (f_L = f_ref g / 2 pi)
*   null_strong band_strong    elflop null against the strength's own injection
*   null_weak band_weak        null and the dead band half-width in each
*                              strength, ps (elflop's turns, turn runs on
*                              transistors; the characterisation's turns)
*   weak_step                  the tank free-running under weak injection less
*                              under strong at the same code, MHz (adler.py,
*                              the characterisation's adler.weak_step)
*   null_gap                   the weak injection null's tank crossing after
*                              the reference edge less the strong one's, ps
*                              (adler.py, the characterisation's adler.null_gap)
*   pulse_tau                  pulse width, ns
*   theta_start run_time step_max

.include corner.spice
.include loop_params.spice

* ---- reference and injection ----------------------------------------------------
.param fref        = 800e6
.param multiply    = 16
.param fosc        = {multiply*fref}
.param tref        = {1/fref}
.param ref_delay   = 0.5n
.param pulse_start = 0.030         $ pulse start after the reference edge, ns
.param pulse_edge  = 0.001         $ window edge time constant, ns
.param capture     = 0.150         $ decisions and record taken, ns after the edge
.param psps        = {6.283185307179586*fosc*1e-12}   $ radians of the oscillator per ps

* ---- supplies -----------------------------------------------------------------------
vvdd    vdd     0  {vdd_run}
vvdig   vdig    0  {vdig_run}
vvss    vss     0  0

* ---- reference: 800 MHz, 40 ps edges, through two kit inverters ------------------------
vref    ref_src 0  pulse(0 {vdig_run} {ref_delay} 40p 40p {tref/2-40p} {tref})
xref1   ref_b   ref_src vdig vss  sg13g2_inv_2
xref2   ref     ref_b   vdig vss  sg13g2_inv_4
xcwref  ref     vss  cparasitic c=20f      $ reference wire to pulsegen and refdiv8

* ---- pulse generator -----------------------------------------------------------------
* ramp is the time since the reference crossed half its swing, in ns. It runs
* while armed and decays in 50 ps once not; every window below is gated by
* armed, so the falling ramp opens none.
.func edge(x) {1/(1+exp(-x))}
.func span(low, high) {v(armed)*(edge((v(ramp)-low)/{pulse_edge})-edge((v(ramp)-high)/{pulse_edge}))}
.func before(x) {1-v(armed)*edge((v(ramp)-x)/{pulse_edge})}
barmed  armed 0 v = edge((v(ref)/{vdig_run}-0.5)/0.02)
bramp   0 ramp  i = 1e9*v(armed) - 2e10*v(ramp)*(1-v(armed))
cramp   ramp 0  1 ic=0

* ---- oscillator ----------------------------------------------------------------------
* theta, the phase less 2 pi fosc t, is the free-running phase plus the sum of
* the injection kicks. The free part integrates the detuning, a constant
* between code changes and strength changes, so no time step rounds it.
* The free frequency is the bank's (ffree: the tank fit of fit.cir, the pair
* set to strong and no pulses), taken as it is under strong injection, plus
* weak_step while inj_weak is high: at the weak strength the tank runs
* weak_step off its strong-injection frequency at the same code. The logic
* raises inj_weak only while tracking with inj_en high.
bfree   0 theta_free i = 2*pi*(v(ffree)*1e6-{fosc})
cfree   theta_free 0 1 ic={theta_start}
btheta  theta 0 v = v(theta_free)+v(kick)
btp     tp 0  v = {vdd_run} + 0.4*cos(2*pi*{fosc}*time+v(theta))
btn     tn 0  v = {vdd_run} - 0.4*cos(2*pi*{fosc}*time+v(theta))

* ---- injection -------------------------------------------------------------------------
* Per pulse the phase at the pulse centre phi moves by -g sin(phi - phi_n): a
* small error falls by 1 - g a pulse, exp(-T_ref/tau_step), as on
* transistors. g is the strong or the weak gain and phi_n the strong or the
* weak null as the logic's inj_weak selects: the phase is counted from the
* strong null, and the weak null lies null_gap later as a tank crossing, a
* phase of -psps null_gap here (a leading tank counts positive).
* kick_next takes the new sum in the pulse's first half, kick follows it just
* after the centre; the windows stay 10 ps apart so that they never chase
* each other.
bgain   gain 0 v = {gain_strong}*(1-v(inj_weak))+{gain_weak}*v(inj_weak)
binull  inj_null 0 v = -{psps}*{null_gap}*v(inj_weak)
bcentre centre_a 0 v = time-(v(ramp)-{pulse_start}-{pulse_tau}/2)*1e-9
bphic   phase_centre 0 v = 2*pi*{fosc}*v(centre_a)+v(theta)
bnext   0 kick_next i = 1e12*span({pulse_start}, {pulse_start}+{pulse_tau}/2-0.005)
+       *(v(kick)-v(gain)*v(inj_en)*sin(v(phase_centre)-v(inj_null))-v(kick_next))
cnext   kick_next 0 1 ic=0
bkick   0 kick i = 1e12*span({pulse_start}+{pulse_tau}/2+0.005, {pulse_start}+{pulse_tau}/2+0.017)
+       *(v(kick_next)-v(kick))
ckick   kick 0 1 ic=0

* ---- elflop ----------------------------------------------------------------------------
* The phase at the pulse centre before its kick, folded into +-pi, against
* the null and dead band measured on transistors in the strength in use:
* early when the oscillator leads the null by more than the band, late when
* it trails by more. Each strength's turns are read against its own
* injection null, so the weak band sits null_weak from the weak null.
bhcent  0 hold_centre i = 1e12*before({pulse_start}+{pulse_tau}/2-0.005)*(v(theta)-v(hold_centre))
chcent  hold_centre 0 1 ic={theta_start}
bphi    phi 0 v = 2*pi*{fosc}*(v(centre_a)-{tref}*floor(v(centre_a)/{tref}))+v(hold_centre)
bfold   phi_fold 0 v = v(phi)-2*pi*floor((v(phi)+pi)/(2*pi))
bnull   null 0 v = {psps}*({null_strong}*(1-v(inj_weak))+{null_weak}*v(inj_weak))+v(inj_null)
bband   band 0 v = {psps}*({band_strong}*(1-v(inj_weak))+{band_weak}*v(inj_weak))
bearly  early_a 0 v = {vdig_run}*edge((v(phi_fold)-v(null)-v(band))/1e-4)
blate   late_a  0 v = {vdig_run}*edge((v(null)-v(band)-v(phi_fold))/1e-4)
bstrobe strobe_a 0 v = {vdig_run}*edge((v(ramp)-{capture})/{pulse_edge})

* ---- bank ------------------------------------------------------------------------------
bcoarse coarse_code 0 v = 32*v(coarse5)+16*v(coarse4)+8*v(coarse3)+4*v(coarse2)+2*v(coarse1)+v(coarse0)
bfine   fine_code 0 v = 128*v(fine7)+64*v(fine6)+32*v(fine5)+16*v(fine4)
+       + 8*v(fine3)+4*v(fine2)+2*v(fine1)+v(fine0)
bffree  ffree 0 v = {band_fit} - {coarse_lsb}*(v(coarse_code)-{coarse_fit})
+       - {fine_step}*v(fine_code) + {fine_curve}*v(fine_code)*v(fine_code)
+       + {weak_step}*v(inj_weak)

* ---- digital: bridges ------------------------------------------------------------------
vreset  reset_src 0  pwl(0 0 5n 0 5.04n {vdig_run})
ain     [ref reset_src vdig vss early_a late_a strobe_a]
+       [ref_d rst_n_d one_d zero_d early_in late_in strobe_d] into_logic
.model into_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* ---- digital: elflop outputs, refdiv8 and winsync -----------------------------------------
* Kit flip-flop delays, rounded. clk_lg rises at refdiv8 state 0; winsync
* re-times on the reference edge that enters state 4, half a logic cycle later.
aelq    early_in strobe_d zero_d zero_d early_q early_qn dflop
alaq    late_in  strobe_d zero_d zero_d late_q  late_qn  dflop
adiv0   one_d ref_d  zero_d zero_d state0 state0_n tflop
adiv1   one_d state0_n zero_d zero_d state1 state1_n tflop
adiv2   one_d state1_n zero_d zero_d state2 clk_lg tflop
aelr    early_q  state2 zero_d zero_d early_r early_rn dflop
alar    late_q   state2 zero_d zero_d late_r  late_rn  dflop
agater  cnt_gate_d state2 zero_d zero_d gate_r gate_rn dflop
.model dflop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0
.model tflop d_tff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0

* ---- count path ---------------------------------------------------------------------------
* Oscillator cycles over the re-timed window, as div8 and the ripple counter
* give them: whole cycles since the window opened, held after it closes,
* cleared by cnt_clr. The opening hold tracks only below a quarter of the
* gate's swing and the count only above three quarters.
bcycles cycles_a 0 v = {fosc}*time + v(theta)/(2*pi)
bopen   0 open_hold i = 1e12*edge((0.25-v(gate))/0.02)*(v(cycles_a)-v(open_hold))
copen   open_hold 0 1 ic=0
bcount  0 count_hold i = 1e12*edge((v(gate)-0.75)/0.02)*(1-v(cnt_clr))
+       *(floor(v(cycles_a))-floor(v(open_hold))-v(count_hold))
+       - 1e12*v(cnt_clr)*v(count_hold)
ccount  count_hold 0 1 ic=0
.func bit(k) {{vdig_run}*edge(-1e5*sin(pi*(v(count_hold)+0.5)/2^k))}
bc12 count12_a 0 v = bit(12)
bc11 count11_a 0 v = bit(11)
bc10 count10_a 0 v = bit(10)
bc9  count9_a  0 v = bit(9)
bc8  count8_a  0 v = bit(8)
bc7  count7_a  0 v = bit(7)
bc6  count6_a  0 v = bit(6)
bc5  count5_a  0 v = bit(5)
bc4  count4_a  0 v = bit(4)
bc3  count3_a  0 v = bit(3)
bc2  count2_a  0 v = bit(2)
bc1  count1_a  0 v = bit(1)
bc0  count0_a  0 v = bit(0)
acount  [count12_a count11_a count10_a count9_a count8_a count7_a count6_a
+        count5_a count4_a count3_a count2_a count1_a count0_a]
+       [count12 count11 count10 count9 count8 count7 count6
+        count5 count4 count3 count2 count1 count0] into_logic

* ---- logic ------------------------------------------------------------------------------------
* The RTL through loop_cosim.sv; delay: clock to output of a kit flip-flop,
* about 200 ps. amp_hi is held low: a start-in-track run loads the preset
* amplitude code.
alogic  [clk_lg rst_n_d one_d early_r late_r zero_d
+        count12 count11 count10 count9 count8 count7 count6
+        count5 count4 count3 count2 count1 count0]
+       [coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d
+        inj_en_d inj_weak_d cnt_gate_d cnt_clr_d div_en_d lock_d lol_d cal_fail_d
+        amp2_d amp1_d amp0_d wsel1_d wsel0_d
+        fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d
+        window15_d window14_d window13_d window12_d window11_d window10_d window9_d window8_d
+        window7_d window6_d window5_d window4_d window3_d window2_d window1_d window0_d
+        held_ok_d] nevquad_logic
.model nevquad_logic d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=200p

aout    [coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d inj_en_d inj_weak_d
+        lock_d lol_d cnt_clr_d gate_r early_q late_q
+        fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+       [coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 inj_en inj_weak
+        lock lol cnt_clr gate early_o late_o
+        fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] out_of_logic
* Levels 0 and 1: these nodes feed only the behavioural bank, injection,
* count path and record, so they carry logic values, not a supply.
.model out_of_logic dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p

* ---- record ------------------------------------------------------------------------------------
* Per reference cycle, held from the capture point: the phase at the pulse
* centre before its kick, psi = 2 pi fosc (t_centre mod tref) + theta, and the
* centre's time.
bhpsi   0 psi  i = 1e12*span({capture}, {capture}+0.1)*(v(phi)-v(psi))
chpsi   psi 0 1 ic=0
bhcen   0 centre_ns i = 1e12*span({capture}, {capture}+0.1)*(v(centre_a)*1e9-v(centre_ns))
chcen   centre_ns 0 1 ic=0

* ---- run ------------------------------------------------------------------------------------
* Logic outputs and bridge edges can post breakpoints a rounding error apart;
* minbreak merges them. Without it the run stalled at one such point.
.options method=trap minbreak=1e-15
.tran {tref} {run_time} 0 {step_max} uic

.control
set wr_singlescale
set numdgt=15
run
rusage time
linearize centre_ns psi coarse_code fine_code lock early_o late_o ffree inj_en inj_weak
wrdata record_raw.txt centre_ns psi coarse_code fine_code lock early_o late_o ffree inj_en inj_weak
* quit: in batch mode the .tran card would run a second time
quit
.endc
.end
