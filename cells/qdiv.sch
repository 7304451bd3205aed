v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qdiv.sch  quadrature CML divide-by-two on the tank} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=tp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=tn}
C {devices/opin.sym} -300 -600 0 0 {name=p3 lab=i_p}
C {devices/opin.sym} -300 -560 0 0 {name=p4 lab=i_n}
C {devices/opin.sym} -300 -520 0 0 {name=p5 lab=q_p}
C {devices/opin.sym} -300 -480 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -400 -480 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=vss}
T {master latch (I), transparent while tp is high} 0 -700 0 0 0.25 0.25 {}
T {loads: 106 ohm, 3 mA gives 0.32 V swing; 4 x 1.365 um, five times the area of 2 x 0.55 um, for the kit's rppd mismatch (worst quarter of mismatch sample 2 at tt 1.53 to 1.31 deg)} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R1 w=4e-6 l=1.365e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l2 lab=i_p}
C {sg13g2_pr/rppd.sym} 100 -560 0 0 {name=R2 w=4e-6 l=1.365e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -590 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l4 lab=i_n}
T {data pair, each device two Nx=1 (Q1b, Q2b at right) for 1.5 mA near peak fT} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l5 lab=i_n}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=q_n}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l7 lab=emd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l9 lab=i_p}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l10 lab=q_p}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l11 lab=emd}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l12 lab=vss}
T {hold pair, same size as data pair (Q3b, Q4b at right)} 200 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l13 lab=i_n}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l14 lab=i_p}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l15 lab=emh}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l17 lab=i_p}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l18 lab=i_n}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l19 lab=emh}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l20 lab=vss}
T {clock pair: 30 um switches 3 mA with 0.25 V gate swing; junction areas from w and ng (pre-layout)} 0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M1 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l21 lab=emd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l22 lab=ckp}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l23 lab=tsm}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=M2 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l25 lab=emh}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l26 lab=ckn}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l27 lab=tsm}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l28 lab=vss}
T {tail: 30 units of 100 uA at the tail's Vds while switching (w 1.92u: 2u gave 104 uA)} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=M3 l=0.5u w=1.92u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l29 lab=tsm}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l32 lab=vss}
T {slave latch (Q), transparent while tn is high} 600 -700 0 0 0.25 0.25 {}
T {loads as master} 600 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -560 0 0 {name=R3 w=4e-6 l=1.365e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 600 -590 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l34 lab=q_p}
C {sg13g2_pr/rppd.sym} 700 -560 0 0 {name=R4 w=4e-6 l=1.365e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 700 -590 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l36 lab=q_n}
T {data pair as master} 600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l37 lab=q_n}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l38 lab=i_p}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l39 lab=esd}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 700 -400 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l41 lab=q_p}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l42 lab=i_n}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l43 lab=esd}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l44 lab=vss}
T {hold pair as master} 800 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l45 lab=q_n}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l46 lab=q_p}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l47 lab=esh}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -400 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l49 lab=q_p}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l50 lab=q_n}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l51 lab=esh}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l52 lab=vss}
T {clock pair as master, phases swapped} 600 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=M4 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l53 lab=esd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l54 lab=ckn}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l55 lab=tss}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -250 0 0 {name=M5 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l57 lab=esh}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l58 lab=ckp}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l59 lab=tss}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l60 lab=vss}
T {tail as master} 600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=M6 l=0.5u w=1.92u ng=1 m=30 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l61 lab=tss}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l62 lab=nbias}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l64 lab=vss}
T {clock coupling from the tank} 1100 -700 0 0 0.25 0.25 {}
T {MIM 17 um square, 440 fF, 5x the 85 fF clock gate load} 1100 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -560 0 0 {name=C1 model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -590 0 0 {name=l65 lab=tp}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l66 lab=ckp}
C {sg13g2_pr/cap_cmim.sym} 1200 -560 0 0 {name=C2 model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -590 0 0 {name=l67 lab=tn}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l68 lab=ckn}
T {gate feeds, 5.2 kohm: corner near 60 MHz, far below the clock} 1100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -400 0 0 {name=R5 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l69 lab=ckp}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l70 lab=vg}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=R6 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l71 lab=ckn}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l72 lab=vg}
T {gate bias 0.77 V from vdd, 99 uA: at 1.575 V and 0.6 V swing the gate peaks below 1.32 V} 1100 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -250 0 0 {name=R7 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1100 -220 0 0 {name=l74 lab=vg}
C {sg13g2_pr/rppd.sym} 1200 -250 0 0 {name=R8 w=0.5e-6 l=14.7e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1200 -280 0 0 {name=l75 lab=vg}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l76 lab=vss}
T {bias decoupling, 150 fF} 1300 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -250 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -280 0 0 {name=l77 lab=vg}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l78 lab=vss}
T {estimated wire: outputs to lanes, elflop and monitor, 20 fF; tank taps 10 fF; gates 3 fF} 1100 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -100 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 0 {name=l79 lab=i_p}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 -100 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1160 -130 0 0 {name=l81 lab=i_n}
C {devices/lab_pin.sym} 1160 -70 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 -100 0 0 {name=Cw3 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l83 lab=q_p}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 -100 0 0 {name=Cw4 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 -130 0 0 {name=l85 lab=q_n}
C {devices/lab_pin.sym} 1280 -70 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 -100 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l87 lab=tp}
C {devices/lab_pin.sym} 1340 -70 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -100 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1400 -130 0 0 {name=l89 lab=tn}
C {devices/lab_pin.sym} 1400 -70 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 -100 0 0 {name=Cw7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1460 -130 0 0 {name=l91 lab=ckp}
C {devices/lab_pin.sym} 1460 -70 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 -100 0 0 {name=Cw8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l93 lab=ckn}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l94 lab=vss}
T {second instance of each HBT: Q1 to Q8 are each two npn13G2 Nx=1 in parallel; the kit draws area mismatch per instance whatever Nx, so two instances average it (worst quarter over mismatch samples 1 to 6 at tt 1.31 to 0.95 deg)} 2000 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -400 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l5b lab=i_n}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l6b lab=q_n}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l7b lab=emd}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l8b lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 -400 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l9b lab=i_p}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l10b lab=q_p}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l11b lab=emd}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l12b lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 -400 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2220 -430 0 0 {name=l13b lab=i_n}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l14b lab=i_p}
C {devices/lab_pin.sym} 2220 -370 0 0 {name=l15b lab=emh}
C {devices/lab_pin.sym} 2220 -400 0 0 {name=l16b lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 -400 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2320 -430 0 0 {name=l17b lab=i_p}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l18b lab=i_n}
C {devices/lab_pin.sym} 2320 -370 0 0 {name=l19b lab=emh}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l20b lab=vss}
C {sg13g2_pr/npn13G2.sym} 2600 -400 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2620 -430 0 0 {name=l37b lab=q_n}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l38b lab=i_p}
C {devices/lab_pin.sym} 2620 -370 0 0 {name=l39b lab=esd}
C {devices/lab_pin.sym} 2620 -400 0 0 {name=l40b lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 -400 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2720 -430 0 0 {name=l41b lab=q_p}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l42b lab=i_n}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l43b lab=esd}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=l44b lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 -400 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 -430 0 0 {name=l45b lab=q_n}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l46b lab=q_p}
C {devices/lab_pin.sym} 2820 -370 0 0 {name=l47b lab=esh}
C {devices/lab_pin.sym} 2820 -400 0 0 {name=l48b lab=vss}
C {sg13g2_pr/npn13G2.sym} 2900 -400 0 0 {name=Q8b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2920 -430 0 0 {name=l49b lab=q_p}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l50b lab=q_n}
C {devices/lab_pin.sym} 2920 -370 0 0 {name=l51b lab=esh}
C {devices/lab_pin.sym} 2920 -400 0 0 {name=l52b lab=vss}
