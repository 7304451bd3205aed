v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8buf.sch  tank buffer, pass and park pairs, for the divide-by-8} -400 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=tp}
C {devices/ipin.sym} -400 -760 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=gate}
C {devices/opin.sym} -300 -800 0 0 {name=p4 lab=o_p}
C {devices/opin.sym} -300 -760 0 0 {name=p5 lab=o_n}
C {devices/ipin.sym} -400 -680 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -400 -640 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -600 0 0 {name=p8 lab=vss}
T {tank coupling: MIM 6 um square, 54 fF, 5x the input base load} -400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -470 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -500 0 0 {name=l1 lab=tp}
C {devices/lab_pin.sym} -400 -440 0 0 {name=l2 lab=bp}
C {sg13g2_pr/cap_cmim.sym} -300 -470 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -500 0 0 {name=l3 lab=tn}
C {devices/lab_pin.sym} -300 -440 0 0 {name=l4 lab=bn}
T {base feeds, 10 kohm} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -330 0 0 {name=R1 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l5 lab=bp}
C {devices/lab_pin.sym} -400 -300 0 0 {name=l6 lab=vb}
C {sg13g2_pr/rppd.sym} -300 -330 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} -300 -360 0 0 {name=l7 lab=bn}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l8 lab=vb}
T {base bias 1.2 V and park gate 0.9 V from vdd, 58 uA} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -190 0 0 {name=R3 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} -400 -220 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l10 lab=vb}
C {sg13g2_pr/rppd.sym} -300 -190 0 0 {name=R4 w=0.5e-6 l=9.8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l11 lab=vb}
C {devices/lab_pin.sym} -300 -160 0 0 {name=l12 lab=vpark}
C {sg13g2_pr/rppd.sym} -300 -90 0 0 {name=R9 w=0.5e-6 l=29.8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l67 lab=vpark}
C {devices/lab_pin.sym} -300 -60 0 0 {name=l68 lab=vss}
T {bias decoupling, 150 fF} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -190 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l13 lab=vb}
C {devices/lab_pin.sym} -200 -160 0 0 {name=l14 lab=vss}
T {input stage, never gated, so the tank load stays fixed} 0 -900 0 0 0.25 0.25 {}
T {loads: 700 ohm, 0.4 mA gives 0.28 V, enough to switch both pairs} 0 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -760 0 0 {name=R5 w=0.5e-6 l=1.09e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -790 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 0 -730 0 0 {name=l16 lab=a_p}
C {sg13g2_pr/rppd.sym} 100 -760 0 0 {name=R6 w=0.5e-6 l=1.09e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -790 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 100 -730 0 0 {name=l18 lab=a_n}
T {input pair, Nx=1} 0 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l19 lab=a_n}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l20 lab=bp}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l21 lab=ei}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l23 lab=a_p}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l24 lab=bn}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l25 lab=ei}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l26 lab=vss}
T {tail: 4 units, 0.4 mA, 0.28 V into two pairs' bases; junction areas from w and ng (pre-layout)} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -450 0 0 {name=M1 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l27 lab=ei}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l28 lab=nbias}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l30 lab=vss}
T {gate stage: the tail steers between a pass pair and a park pair on the same bases, so the input stage's load stays put} 600 -900 0 0 0.25 0.25 {}
T {loads: 530 ohm, 0.6 mA: 0.32 V into div8's clock driver bases; 530 ohm and the bases still pass 14 GHz at slow} 600 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -760 0 0 {name=R7 w=1e-6 l=1.78e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 600 -790 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l32 lab=o_p}
C {sg13g2_pr/rppd.sym} 700 -760 0 0 {name=R8 w=1e-6 l=1.78e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 700 -790 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 700 -730 0 0 {name=l34 lab=o_n}
T {pass pair, Nx=1} 600 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l35 lab=o_n}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l36 lab=a_p}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l37 lab=eg}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l39 lab=o_p}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l40 lab=a_n}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l41 lab=eg}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l42 lab=vss}
T {pass switch, 16 um: gate at 1.2 V outruns the park switch; at 8 um the tail node sat low, the park pair took 15 % of the tail gate open (50 mV offset) and the first cycle was lost at slow} 600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=M2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l43 lab=eg}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l44 lab=gate}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l45 lab=tg}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l46 lab=vss}
T {park switch, 16 um, gate at 0.9 V, on the park pair's emitters (below 0.8 V): takes the tail when gate is low} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -450 0 0 {name=M3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l47 lab=ep}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l48 lab=vpark}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l49 lab=tg}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l50 lab=vss}
T {tail: 6 units, 0.6 mA: 8 units drew 1.22 mA shut at tt against the 1.0 mA budget} 600 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=M4 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l51 lab=tg}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l52 lab=nbias}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l54 lab=vss}
T {estimated wire: 10 fF to the divider and to the tank taps, 3 fF local} 1000 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -800 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -830 0 0 {name=l55 lab=o_p}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -800 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1060 -830 0 0 {name=l57 lab=o_n}
C {devices/lab_pin.sym} 1060 -770 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 -800 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l59 lab=tp}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 -800 0 0 {name=Cw4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1180 -830 0 0 {name=l61 lab=tn}
C {devices/lab_pin.sym} 1180 -770 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -800 0 0 {name=Cw5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1240 -830 0 0 {name=l63 lab=a_p}
C {devices/lab_pin.sym} 1240 -770 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -800 0 0 {name=Cw6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -830 0 0 {name=l65 lab=a_n}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l66 lab=vss}
T {park pair, Nx=1, both collectors on o_p: parked, o_p sits one swing under o_n} 800 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l69 lab=o_p}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l70 lab=a_p}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l71 lab=ep}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l73 lab=o_p}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l74 lab=a_n}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l75 lab=ep}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l76 lab=vss}
T {park gate hold, MIM 10 um square, 150 fF: the gate edge kicked vpark 50 mV for ten cycles} -200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -50 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -80 0 0 {name=l77 lab=vpark}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l78 lab=vss}
T {neutralizer, MIM 1.5 um square, 3.6 fF from a_n to o_n: with the pass pair on, Q4 and Q6 put 2 Cbc (1 + A) on a_n and moved Q1's Miller load on tp; this cap, near 2 Cbc, takes the A terms out, so a_n's load stays put with the gate (a tied-base npn pair did the same but lost the operating point in a mismatch sample)} 1000 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=C5 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -630 0 0 {name=l79 lab=a_n}
C {devices/lab_pin.sym} 1000 -570 0 0 {name=l80 lab=o_n}
