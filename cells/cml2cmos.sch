v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos.sch  CML to 1.2 V CMOS level converter} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -600 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -520 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p6 lab=vdig}
C {devices/iopin.sym} -400 -400 0 0 {name=p7 lab=vss}
T {emitter followers drop the CML level by one Vbe, near 0.5 V} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -580 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l3 lab=shp}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -580 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 120 -610 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 80 -580 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 120 -550 0 0 {name=l7 lab=shn}
C {devices/lab_pin.sym} 120 -580 0 0 {name=l8 lab=vss}
T {follower sinks, one unit each, 100 uA; junction areas from w and ng (pre-layout)} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -430 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l9 lab=shp}
C {devices/lab_pin.sym} -20 -430 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -430 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -460 0 0 {name=l13 lab=shn}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l16 lab=vss}
T {pmos pair tail, 4.2 kohm from vdd: about 100 uA} 300 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -640 0 0 {name=R1 w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 300 -670 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 300 -610 0 0 {name=l18 lab=ps}
T {pmos pair, 4 um: steers the tail with 0.35 V input; wells on ps, so no drain reaches a whole supply to body} 300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l19 lab=ps}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l20 lab=shp}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l21 lab=mirror}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l22 lab=ps}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l23 lab=ps}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l24 lab=shn}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l25 lab=swing}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l26 lab=ps}
T {nmos mirror load, long for matching} 300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l28 lab=mirror}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l31 lab=swing}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l32 lab=mirror}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 -360 0 0 {name=l34 lab=vss}
T {kit inverters restore full 1.2 V edges; swing stays below vdig} 600 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 -500 0 0 {name=x1 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 600 -500 0 0 {name=l35 lab=swing}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l36 lab=outb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -500 0 0 {name=x2 VDD=vdig VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 760 -500 0 0 {name=l37 lab=outb}
C {devices/lab_pin.sym} 840 -500 0 0 {name=l38 lab=out}
T {estimated wire: 10 fF to the logic, 2 fF local} 600 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -360 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -360 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 700 -390 0 0 {name=l41 lab=swing}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l42 lab=vss}
