v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div2.sch  clearable CML divide-by-two for the divide-by-8} -400 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -800 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -760 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=clr}
C {devices/ipin.sym} -300 -720 0 0 {name=p9 lab=en}
C {devices/opin.sym} -300 -800 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -300 -760 0 0 {name=p5 lab=out_n}
C {devices/ipin.sym} -400 -680 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -400 -640 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -600 0 0 {name=p8 lab=vss}
T {clock level shift: 2.4 kohm at 100 uA drops 0.24 V, gates near 1.05 V: clock pair out of triode at ss 105 C} -400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 -460 0 0 {name=R1 w=0.5e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} -400 -490 0 0 {name=l1 lab=in_p}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l2 lab=gp}
C {sg13g2_pr/rppd.sym} -300 -460 0 0 {name=R2 w=0.5e-6 l=4.35e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l3 lab=in_n}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l4 lab=gn}
T {bypass MIM 20 um square, 600 fF: over 10x the 40 um of gate on each clock node, edges arrive at about 0.9 of the input} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -330 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l5 lab=in_p}
C {devices/lab_pin.sym} -400 -300 0 0 {name=l6 lab=gp}
C {sg13g2_pr/cap_cmim.sym} -300 -330 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -360 0 0 {name=l7 lab=in_n}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l8 lab=gn}
T {shift sinks, one unit each, never switched: without them the clock gates sit at the input level, up to vdd, over an LV oxide; junction areas from w and ng (pre-layout)} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -190 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -220 0 0 {name=l9 lab=gp}
C {devices/lab_pin.sym} -420 -190 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} -380 -160 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -380 -190 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -190 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} -320 -190 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} -280 -160 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -280 -190 0 0 {name=l16 lab=vss}
T {master latch, transparent while in_p is high} 0 -900 0 0 0.25 0.25 {}
T {loads: 400 ohm, 1 mA gives 0.4 V swing} 0 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -760 0 0 {name=R3 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -790 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 -730 0 0 {name=l18 lab=mp}
C {sg13g2_pr/rppd.sym} 100 -760 0 0 {name=R4 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -790 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 100 -730 0 0 {name=l20 lab=mn}
T {data and hold pairs, Nx=1 at 0.5 mA a device} 0 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l21 lab=mn}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l22 lab=out_n}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l23 lab=emd}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l25 lab=mp}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l26 lab=out_p}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l27 lab=emd}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -600 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l29 lab=mn}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l30 lab=mp}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l31 lab=emh}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -600 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l33 lab=mp}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l34 lab=mn}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l35 lab=emh}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l36 lab=vss}
T {clock pair, 15 um to the data pair, 25 um to the hold pair: the data side tracks within one 14 GHz half cycle at ss, the hold side still wins at the crossing} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -450 0 0 {name=M3 l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l37 lab=emd}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l38 lab=gp}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l39 lab=tm}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=M4 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l41 lab=emh}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l42 lab=gn}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l43 lab=tm}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l44 lab=vss}
T {clear pull-down, HV 4 um: mp sits at vdd with the tails off, over an LV oxide; on while the tails return, so the master resolves cleared} 300 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -450 0 0 {name=M5 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l45 lab=mp}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l46 lab=clr}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l48 lab=vss}
T {tail: 10 units, 1 mA} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -320 0 0 {name=M6 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l49 lab=tmt}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 -320 0 0 {name=l52 lab=vss}
T {slave latch, transparent while in_n is high; drives the outputs} 600 -900 0 0 0.25 0.25 {}
T {loads as master} 600 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -760 0 0 {name=R5 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 600 -790 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l54 lab=out_p}
C {sg13g2_pr/rppd.sym} 700 -760 0 0 {name=R6 w=1e-6 l=1.28e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 700 -790 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 700 -730 0 0 {name=l56 lab=out_n}
T {pairs as master} 600 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -600 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l57 lab=out_n}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l58 lab=mp}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l59 lab=esd}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -600 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l61 lab=out_p}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l62 lab=mn}
C {devices/lab_pin.sym} 720 -570 0 0 {name=l63 lab=esd}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -600 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l65 lab=out_n}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l66 lab=out_p}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l67 lab=esh}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -600 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l69 lab=out_p}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l70 lab=out_n}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l71 lab=esh}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l72 lab=vss}
T {clock pair as master, phases swapped} 600 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -450 0 0 {name=M7 l=0.13u w=15u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l73 lab=esd}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l74 lab=gn}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l75 lab=ts}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -450 0 0 {name=M8 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l77 lab=esh}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l78 lab=gp}
C {devices/lab_pin.sym} 820 -420 0 0 {name=l79 lab=ts}
C {devices/lab_pin.sym} 820 -450 0 0 {name=l80 lab=vss}
T {tail: 10 units, 1 mA} 600 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=M10 l=0.5u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l85 lab=tst}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l86 lab=nbias}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l88 lab=vss}
T {estimated wire: 10 fF to the next stage, 3 fF local} 1100 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -800 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -830 0 0 {name=l89 lab=out_p}
C {devices/lab_pin.sym} 1100 -770 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 -800 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1160 -830 0 0 {name=l91 lab=out_n}
C {devices/lab_pin.sym} 1160 -770 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 -800 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=l93 lab=mp}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 -800 0 0 {name=Cw4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1280 -830 0 0 {name=l95 lab=mn}
C {devices/lab_pin.sym} 1280 -770 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 -800 0 0 {name=Cw5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1340 -830 0 0 {name=l97 lab=gp}
C {devices/lab_pin.sym} 1340 -770 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -800 0 0 {name=Cw6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -830 0 0 {name=l99 lab=gn}
C {devices/lab_pin.sym} 1400 -770 0 0 {name=l100 lab=vss}
T {enable switch, 20 um: 40 mV at 1 mA; en is high while counting and not clearing; off, the tail's gate stays on nbias} 250 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=M11 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l101 lab=tm}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l103 lab=tmt}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l104 lab=vss}
T {enable switch as master} 850 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -320 0 0 {name=M12 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l105 lab=ts}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 920 -290 0 0 {name=l107 lab=tst}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l108 lab=vss}
T {idle pull-down, 20 kohm, 75 uA: with the tails off, out_p sits 30 mV below out_n, so the tap reads a clean 0} 1100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -620 0 0 {name=R7 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1100 -650 0 0 {name=l109 lab=out_p}
C {devices/lab_pin.sym} 1100 -590 0 0 {name=l110 lab=vss}
