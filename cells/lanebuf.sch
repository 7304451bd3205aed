v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lanebuf.sch  CML lane buffer, 2.7 mA} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -600 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -300 -560 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -480 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -440 0 0 {name=p7 lab=vss}
T {loads: 130 ohm, 2.7 mA gives 0.35 V swing; 130 ohm into 50 fF MIM, 20 fF wire and the pair's Cbc: 10 ps, 15 GHz for a 6.4 GHz clock} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R1 w=4e-6 l=1.74e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l2 lab=out_n}
C {sg13g2_pr/rppd.sym} 100 -560 0 0 {name=R2 w=4e-6 l=1.74e-6 model=rppd body=vss spiceprefix=X b=0}
C {devices/lab_pin.sym} 100 -590 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l4 lab=out_p}
T {input pair, Nx=2 for 1.35 mA a device at the crossing, near peak fT; a lighter load on qdiv} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l5 lab=out_n}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=in_p}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l9 lab=out_p}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l10 lab=in_n}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 120 -400 0 0 {name=l12 lab=vss}
T {tail: 27 units of 100 uA at the tail's Vds (w 1.58u: 2u gave 105 uA switching, 119 uA at rest); fewer units, less tail capacitance; junction areas from w and ng (pre-layout)} 0 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -250 0 0 {name=M1 l=0.5u w=1.58u ng=1 m=27 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 40 -250 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l16 lab=vss}
T {estimated wire to the lane, 20 fF a side} 300 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -250 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l17 lab=out_p}
C {devices/lab_pin.sym} 300 -220 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -250 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l19 lab=out_n}
C {devices/lab_pin.sym} 400 -220 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 -250 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 -280 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l22 lab=vss}
