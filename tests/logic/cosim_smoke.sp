nevquad logic d_cosim smoke test
* =============================================================================
* cosim_smoke.sp                 logic in d_cosim, clocked through kit inverters
* =============================================================================
* Run from build/logic by tests/logic/run_cosim_smoke.sh, after build.sh has
* written nevquad_logic_cosim.vvp there. amp_hi is held high, so the
* amplitude calibration clears every trial bit (amp 4, 2, 1, then 0, a trial
* each 4 cycles), and weak_sel ends on the default weak table's entry for
* code 0, 3. The counter input is held at zero, so the search clears
* every coarse bit, keeps band 0, ends the fine search at 0 and, with no band
* below, ends in cal fail after twelve count windows: 3 coarse steps of 5
* cycles (W = 16), 4 of 11 (W = 64), 2 band-pick and 2 fine steps of 19
* (W = 128) and the fine count of 35 (W = 256), less the first step's
* settling cycle, plus 2 cycles to the cal_fail flop, is 171 cycles
* (1710 ns) from the first window opening to cal_fail.

.include ../../benches/lib/header_tt.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ---- supplies -----------------------------------------------------------------
vvdig   vdig   0  {vdig}
vvss    vss    0  0

* ---- clk_lg: 100 MHz, 40 ps edges, through two kit inverters -----------------
vclock  clk_src 0  pulse(0 {vdig} 2n 40p 40p 4.96n 10n)
xclk1   clk_b   clk_src vdig vss  sg13g2_inv_2
xclk2   clk     clk_b   vdig vss  sg13g2_inv_4
xcwclk  clk     vss     cparasitic c=10f   $ clock wire to the logic, estimate

* ---- static inputs ---------------------------------------------------------------
vreset  rst_n   0  pwl(0 0 25n 0 25.04n {vdig})
vrefok  ref_ok  0  {vdig}
vamphi  amp_hi  0  {vdig}
vlow    low     0  0

* ---- bridges into the logic ------------------------------------------------------
* Threshold at half of vdig; the smallest delay the bridge accepts.
ain [clk rst_n ref_ok low low amp_hi low low low low low low low low low low low low low]
+ [clk_d rst_n_d ref_ok_d early_d late_d amp_hi_d
+ count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* ---- the logic ---------------------------------------------------------------------
* delay: clock to output of a kit flip-flop, typical, about 200 ps.
alogic [clk_d rst_n_d ref_ok_d early_d late_d amp_hi_d
+ count12_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [coarse5_d coarse4_d coarse3_d coarse2_d coarse1_d coarse0_d inj_en_d inj_weak_d
+ cnt_gate_d cnt_clr_d div_en_d lock_d lol_d cal_fail_d amp2_d amp1_d amp0_d
+ weak_sel1_d weak_sel0_d
+ fine127_d fine126_d fine125_d fine124_d fine123_d fine122_d fine121_d fine120_d fine119_d fine118_d fine117_d fine116_d
+ fine115_d fine114_d fine113_d fine112_d fine111_d fine110_d fine109_d fine108_d fine107_d fine106_d fine105_d fine104_d
+ fine103_d fine102_d fine101_d fine100_d fine99_d fine98_d fine97_d fine96_d fine95_d fine94_d fine93_d fine92_d
+ fine91_d fine90_d fine89_d fine88_d fine87_d fine86_d fine85_d fine84_d fine83_d fine82_d fine81_d fine80_d
+ fine79_d fine78_d fine77_d fine76_d fine75_d fine74_d fine73_d fine72_d fine71_d fine70_d fine69_d fine68_d
+ fine67_d fine66_d fine65_d fine64_d fine63_d fine62_d fine61_d fine60_d fine59_d fine58_d fine57_d fine56_d
+ fine55_d fine54_d fine53_d fine52_d fine51_d fine50_d fine49_d fine48_d fine47_d fine46_d fine45_d fine44_d
+ fine43_d fine42_d fine41_d fine40_d fine39_d fine38_d fine37_d fine36_d fine35_d fine34_d fine33_d fine32_d
+ fine31_d fine30_d fine29_d fine28_d fine27_d fine26_d fine25_d fine24_d fine23_d fine22_d fine21_d fine20_d
+ fine19_d fine18_d fine17_d fine16_d fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d fine8_d
+ fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] nevquad_logic
.model nevquad_logic d_cosim simulation="ivlng" sim_args=["nevquad_logic_cosim.vvp"] delay=200p

* ---- bridges out, each into its kit buffer -----------------------------------------
aout [coarse5_d coarse0_d inj_en_d inj_weak_d cnt_gate_d div_en_d cal_fail_d
+ amp2_d amp1_d amp0_d weak_sel1_d weak_sel0_d fine63_d fine64_d]
+ [coarse5_o coarse0_o inj_en_o inj_weak_o cnt_gate_o div_en_o cal_fail_o
+ amp2_o amp1_o amp0_o weak_sel1_o weak_sel0_o fine63_o fine64_o] from_logic
.model from_logic dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p
xb1   coarse5    coarse5_o    vdig vss  sg13g2_buf_1
xb2   coarse0    coarse0_o    vdig vss  sg13g2_buf_1
xb3   inj_en     inj_en_o     vdig vss  sg13g2_buf_1
xb4   inj_weak   inj_weak_o   vdig vss  sg13g2_buf_1
xb5   cnt_gate   cnt_gate_o   vdig vss  sg13g2_buf_1
xb6   div_en     div_en_o     vdig vss  sg13g2_buf_1
xb7   cal_fail   cal_fail_o   vdig vss  sg13g2_buf_1
xb8   amp2       amp2_o       vdig vss  sg13g2_buf_1
xb9   amp1       amp1_o       vdig vss  sg13g2_buf_1
xb10  amp0       amp0_o       vdig vss  sg13g2_buf_1
xb11  weak_sel1  weak_sel1_o  vdig vss  sg13g2_buf_1
xb12  weak_sel0  weak_sel0_o  vdig vss  sg13g2_buf_1
xb13  fine63     fine63_o     vdig vss  sg13g2_buf_1
xb14  fine64     fine64_o     vdig vss  sg13g2_buf_1
xcw1   coarse5    vss  cparasitic c=20f   $ bank driver wire, estimate
xcw2   coarse0    vss  cparasitic c=20f
xcw3   inj_en     vss  cparasitic c=20f
xcw4   inj_weak   vss  cparasitic c=20f
xcw5   cnt_gate   vss  cparasitic c=20f
xcw6   div_en     vss  cparasitic c=20f
xcw7   cal_fail   vss  cparasitic c=5f
xcw8   amp2       vss  cparasitic c=20f
xcw9   amp1       vss  cparasitic c=20f
xcw10  amp0       vss  cparasitic c=20f
xcw11  weak_sel1  vss  cparasitic c=20f
xcw12  weak_sel0  vss  cparasitic c=20f
xcw13  fine63     vss  cparasitic c=20f
xcw14  fine64     vss  cparasitic c=20f

.control
tran 100p 2.6u
meas tran coarse5_final    find v(coarse5)   at=2.5u
meas tran coarse0_final    find v(coarse0)   at=2.5u
meas tran fine63_reset     find v(fine63)    at=20n
meas tran fine64_reset     find v(fine64)    at=20n
meas tran amp2_reset       find v(amp2)      at=20n
meas tran amp2_final       find v(amp2)      at=2.5u
meas tran amp0_final       find v(amp0)      at=2.5u
meas tran weak_sel1_end    find v(weak_sel1) at=2.5u
meas tran weak_sel0_end    find v(weak_sel0) at=2.5u
meas tran div_en_start     find v(div_en)    at=200n
meas tran div_en_search    find v(div_en)    at=500n
meas tran div_en_end       find v(div_en)    at=2.55u
meas tran cal_fail_end     find v(cal_fail)  at=2.55u
meas tran inj_en_end       find v(inj_en)    at=2.55u
meas tran inj_weak_end     find v(inj_weak)  at=2.55u
meas tran amp2_fall_s      when v(amp2)=0.6 fall=1
meas tran amp1_rise_s      when v(amp1)=0.6 rise=1
meas tran amp1_fall_s      when v(amp1)=0.6 fall=1
meas tran amp0_rise_s      when v(amp0)=0.6 rise=1
meas tran amp0_fall_s      when v(amp0)=0.6 fall=1
meas tran gate_short_s     trig v(cnt_gate) val=0.6 rise=1 targ v(cnt_gate) val=0.6 fall=1
meas tran gate_coarse_s    trig v(cnt_gate) val=0.6 rise=4 targ v(cnt_gate) val=0.6 fall=4
meas tran gate_fine_s      trig v(cnt_gate) val=0.6 rise=11 targ v(cnt_gate) val=0.6 fall=11
meas tran gate_long_s      trig v(cnt_gate) val=0.6 rise=12 targ v(cnt_gate) val=0.6 fall=12
meas tran gate_first_s     when v(cnt_gate)=0.6 rise=1
meas tran coarse5_fall_s    when v(coarse5)=0.6 fall=1
meas tran cal_fail_s       when v(cal_fail)=0.6 rise=1
let amp1_trial_ns  = (amp1_fall_s-amp1_rise_s)*1e9
let amp0_trial_ns  = (amp0_fall_s-amp0_rise_s)*1e9
let amp_steps_ns   = (amp0_rise_s-amp2_fall_s)*1e9
let amp_to_gate_ns = (gate_first_s-amp0_fall_s)*1e9
let coarse5_kept_ns = (coarse5_fall_s-gate_first_s)*1e9
let gate_short_ns  = gate_short_s*1e9
let gate_coarse_ns = gate_coarse_s*1e9
let gate_fine_ns   = gate_fine_s*1e9
let gate_long_ns   = gate_long_s*1e9
let gate_first_ns  = gate_first_s*1e9
let cal_fail_ns    = cal_fail_s*1e9
let search_ns      = (cal_fail_s-gate_first_s)*1e9
echo coarse5_final_v = $&coarse5_final
echo coarse0_final_v = $&coarse0_final
echo fine63_reset_v = $&fine63_reset
echo fine64_reset_v = $&fine64_reset
echo amp2_reset_v = $&amp2_reset
echo amp2_final_v = $&amp2_final
echo amp0_final_v = $&amp0_final
echo weak_sel1_end_v = $&weak_sel1_end
echo weak_sel0_end_v = $&weak_sel0_end
echo div_en_start_v = $&div_en_start
echo div_en_search_v = $&div_en_search
echo div_en_end_v = $&div_en_end
echo cal_fail_end_v = $&cal_fail_end
echo inj_en_end_v = $&inj_en_end
echo inj_weak_end_v = $&inj_weak_end
echo amp1_trial_ns = $&amp1_trial_ns
echo amp0_trial_ns = $&amp0_trial_ns
echo amp_steps_ns = $&amp_steps_ns
echo amp_to_gate_ns = $&amp_to_gate_ns
echo coarse5_kept_ns = $&coarse5_kept_ns
echo gate_short_ns = $&gate_short_ns
echo gate_coarse_ns = $&gate_coarse_ns
echo gate_fine_ns = $&gate_fine_ns
echo gate_long_ns = $&gate_long_ns
echo gate_first_ns = $&gate_first_ns
echo cal_fail_ns = $&cal_fail_ns
echo search_ns = $&search_ns
.endc
.end
