v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ampdet.sch   tank peak detector and clocked comparator} -40 -240 0 0 0.4 0.4 {}
T {Junction areas: pre-layout, the kit model computes AS/AD/PS/PD from w and ng.} -40 -200 0 0 0.2 0.2 {}
T {Trip: the peak a side minus vdd against (1 - 0.6525) Vbe + 3 V_T ln 8 (RS/R1) + the follower's peak Vbe excess, a} -40 -180 0 0 0.2 0.2 {}
T {bandgap-like sum near 0.425 V on the peak whose vdd and temperature terms cancel (the tank's trough runs deeper} -40 -160 0 0 0.2 0.2 {}
T {than its peak: 0.44 V half peak to peak at tt, slow and fast, between the tail DAC's codes). Followers always biased (tank load fixed).} -40 -140 0 0 0.2 0.2 {}
T {Comparator on vdig: evaluates on clk rising; behind two inverters (a latch load on o1, o2 that follows its state gave 40 mV of hysteresis) a NOR latch holds amp_hi until the next rising edge. nbias unused:} -40 -120 0 0 0.2 0.2 {}
T {the threshold carries its own PTAT cell, so the tail bias's spread does not reach it.} -40 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -200 -90 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 -30 0 0 {name=p4 lab=amp_hi}
C {devices/ipin.sym} -200 0 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -200 30 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 60 0 0 {name=p7 lab=vdig}
C {devices/iopin.sym} -200 90 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {peak follower, tp} 40 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=tn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=pk}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {peak follower, tn} 240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CPK model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=pk}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
T {100 fF peak hold: settles in 1 ns, 6 mV ripple} 440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RS w=0.5e-6 l=8.45e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l11 lab=pk}
C {devices/lab_pin.sym} 600 30 0 0 {name=l12 lab=pks}
T {level shift, RS/R1 sets the PTAT part: 8.45 um, 93 to 135 mV fast to slow, lifts the trip at 105 C against -40 C} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNS l=1u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=pks}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=nio}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=vss}
T {peak node bleed, 3 I_ptat} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=rf}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {reference follower at the tank's dc level} 1040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RDT w=0.5e-6 l=52.2e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l22 lab=rt}
T {divider top: rt = vdd - 0.6525 Vbe; 52.2 + 27.8 um = 80 um kept, so the divider's current stays} 1240 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RDB w=0.5e-6 l=27.8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l23 lab=rt}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l24 lab=rf}
T {divider bottom: with RS, the trip 0.44 V a side at tt, slow and fast} 1440 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNR l=1u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l25 lab=rf}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l26 lab=nio}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l28 lab=vss}
T {reference follower bleed, 6 I_ptat} 1640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CRT model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l29 lab=rt}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l30 lab=vss}
T {50 fF: holds rt against kick-back} 1840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CPS model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l31 lab=pks}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l32 lab=vss}
T {matched to CRT} 2040 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=va}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=pg}
C {devices/lab_pin.sym} 20 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=vdd}
T {PTAT cell mirror} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l37 lab=pg}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=pg}
C {devices/lab_pin.sym} 220 170 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
T {PTAT cell mirror, diode} 240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPC l=1u w=4u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l41 lab=nio}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=pg}
C {devices/lab_pin.sym} 420 170 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l44 lab=vdd}
T {output, 9 I_ptat} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 170 0 0 {name=l45 lab=va}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=va}
C {devices/lab_pin.sym} 620 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l48 lab=vss}
T {PTAT cell, 1x} 640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=8}
C {devices/lab_pin.sym} 820 170 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 780 200 0 0 {name=l50 lab=va}
C {devices/lab_pin.sym} 820 230 0 0 {name=l51 lab=eb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
T {PTAT cell, 8x} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R1 w=0.5e-6 l=16e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l53 lab=eb}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l54 lab=vss}
T {I_ptat = V_T ln 8 / R1} 1040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNIO l=1u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l55 lab=nio}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l56 lab=nio}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l58 lab=vss}
T {bleed mirror input} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=RSU w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l60 lab=su}
T {start-up pull-up} 1440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MSD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l61 lab=su}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l62 lab=va}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l64 lab=vss}
T {HV: start-up off once running} 1640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MSU l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l65 lab=pg}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l66 lab=su}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l67 lab=va}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l68 lab=vss}
T {HV: start-up kick} 1840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l69 lab=xt}
C {devices/lab_pin.sym} -20 400 0 0 {name=l70 lab=ck}
C {devices/lab_pin.sym} 20 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l72 lab=vss}
T {latch tail} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MI1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l73 lab=x1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l74 lab=pks}
C {devices/lab_pin.sym} 220 430 0 0 {name=l75 lab=xt}
C {devices/lab_pin.sym} 220 400 0 0 {name=l76 lab=vss}
T {input, peak side} 240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MI2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l77 lab=x2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l78 lab=rt}
C {devices/lab_pin.sym} 420 430 0 0 {name=l79 lab=xt}
C {devices/lab_pin.sym} 420 400 0 0 {name=l80 lab=vss}
T {input, reference side} 440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l81 lab=o1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l82 lab=o2}
C {devices/lab_pin.sym} 620 430 0 0 {name=l83 lab=x1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l84 lab=vss}
T {latch} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l85 lab=o2}
C {devices/lab_pin.sym} 780 400 0 0 {name=l86 lab=o1}
C {devices/lab_pin.sym} 820 430 0 0 {name=l87 lab=x2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l88 lab=vss}
T {latch} 840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l89 lab=o1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l90 lab=o2}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l91 lab=vdig}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l92 lab=vdig}
T {latch} 1040 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l93 lab=o2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l94 lab=o1}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l95 lab=vdig}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l96 lab=vdig}
T {latch} 1240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l97 lab=o1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l98 lab=ck}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l99 lab=vdig}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l100 lab=vdig}
T {reset} 1440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l101 lab=o2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l102 lab=ck}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l103 lab=vdig}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l104 lab=vdig}
T {reset} 1640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l105 lab=x1}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l106 lab=ck}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l107 lab=vdig}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l108 lab=vdig}
T {reset} 1840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l109 lab=x2}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l110 lab=ck}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l111 lab=vdig}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l112 lab=vdig}
T {reset} 2040 410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 600 0 0 {name=x1 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -40 600 0 0 {name=l113 lab=clk}
C {devices/lab_pin.sym} 40 600 0 0 {name=l114 lab=ck}
T {clock buffer} 40 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 600 0 0 {name=x5 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 160 600 0 0 {name=l115 lab=o1}
C {devices/lab_pin.sym} 240 600 0 0 {name=l116 lab=s}
T {isolates o1 from the latch state} 240 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 600 0 0 {name=x6 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 360 600 0 0 {name=l117 lab=o2}
C {devices/lab_pin.sym} 440 600 0 0 {name=l118 lab=r}
T {isolates o2 from the latch state} 440 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 600 0 0 {name=x2 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 540 580 0 0 {name=l119 lab=r}
C {devices/lab_pin.sym} 540 620 0 0 {name=l120 lab=qb}
C {devices/lab_pin.sym} 660 600 0 0 {name=l121 lab=q}
T {set: o1 falls when the peak is above} 640 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 600 0 0 {name=x3 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 740 580 0 0 {name=l122 lab=s}
C {devices/lab_pin.sym} 740 620 0 0 {name=l123 lab=q}
C {devices/lab_pin.sym} 860 600 0 0 {name=l124 lab=qb}
T {reset} 840 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 600 0 0 {name=x4 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 960 600 0 0 {name=l125 lab=q}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l126 lab=amp_hi}
T {output} 1040 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l127 lab=pk}
C {devices/lab_pin.sym} 0 830 0 0 {name=l128 lab=vss}
T {wire: peak node} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 200 770 0 0 {name=l129 lab=pks}
C {devices/lab_pin.sym} 200 830 0 0 {name=l130 lab=vss}
T {wire} 240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 770 0 0 {name=l131 lab=rt}
C {devices/lab_pin.sym} 400 830 0 0 {name=l132 lab=vss}
T {wire} 440 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l133 lab=rf}
C {devices/lab_pin.sym} 600 830 0 0 {name=l134 lab=vss}
T {wire} 640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l135 lab=tp}
C {devices/lab_pin.sym} 800 830 0 0 {name=l136 lab=vss}
T {wire: tap on the tank} 840 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l137 lab=tn}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l138 lab=vss}
T {wire: tap on the tank} 1040 810 0 0 0.2 0.2 {}
