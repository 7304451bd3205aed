v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_cnt.sch    10-bit TSPC ripple counter, 1.8 GHz} 0 -560 0 0 0.4 0.4 {}
T {Ten toggle stages as instance arrays [9:0]; stage k clocks on s(k-1), stage 0 on ckb = not clk,
so stage 0 toggles when clk falls: the carry out of the divider's bit 2.
Each stage: p-latch (MP1 MP2 MN1), precharge node y (MP3 MN2 MN3), output s (MP4 MN4 MN5).
Toggle: D of each stage is its own s. Count bit q = not s, so a stage toggles when q(k-1) falls.
clr high: x and s pulled high, pull-down legs opened by clrb: every q = 0, no edge at release.
Junction areas and perimeters come from the kit model's w and ng defaults (pre-layout).} 0 -500 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=clr}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=q0}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=q1}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=q2}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=q3}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=q4}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=q5}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=q6}
C {devices/opin.sym} -400 -30 0 0 {name=p10 lab=q7}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=q8}
C {devices/opin.sym} -400 30 0 0 {name=p12 lab=q9}
C {devices/iopin.sym} -400 60 0 0 {name=p13 lab=vdig}
C {devices/iopin.sym} -400 90 0 0 {name=p14 lab=vss}
T {---- clear buffer ----} -400 160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -300 220 0 0 {name=xclr VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -340 220 0 0 {name=l1 lab=clr}
C {devices/lab_pin.sym} -260 220 0 0 {name=l2 lab=clrb}
T {drives 40 gates, about 40 fF} -340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 250 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} -200 220 0 0 {name=l3 lab=clrb}
C {devices/lab_pin.sym} -200 280 0 0 {name=l4 lab=vss}
T {clrb across 10 stages} -180 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 250 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -100 220 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -100 280 0 0 {name=l6 lab=vss}
T {ckb to stage 0} -80 260 0 0 0.2 0.2 {}
T {---- stage 1: p-latch, x = not D while ck low ----} 0 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MP1[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l10 lab=vdig}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l11 lab=s[9:0]}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l12 lab=a[9:0]}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l13 lab=vdig}
T {2-stack pull-up of x in half a 1.8 GHz cycle} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP2[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l14 lab=a[9:0]}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l15 lab=s[8:0],ckb}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l16 lab=x[9:0]}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l17 lab=vdig}
T {as MP1} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MN1[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l18 lab=x[9:0]}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l19 lab=s[9:0]}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l20 lab=b[9:0]}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l21 lab=vss}
T {x pull-down, 2-stack with MN6} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN6[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l22 lab=b[9:0]}
C {devices/lab_pin.sym} -20 40 0 0 {name=l23 lab=clrb}
C {devices/lab_pin.sym} 20 70 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l25 lab=vss}
T {opens x pull-down in clear} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MP5[9:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l26 lab=vdig}
C {devices/lab_pin.sym} -20 140 0 0 {name=l27 lab=clrb}
C {devices/lab_pin.sym} 20 170 0 0 {name=l28 lab=x[9:0]}
C {devices/lab_pin.sym} 20 140 0 0 {name=l29 lab=vdig}
T {clear: x high, static only} 40 130 0 0 0.2 0.2 {}
T {---- stage 2: y precharged while ck low ----} 400 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=MP3[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l30 lab=vdig}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l31 lab=s[8:0],ckb}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l32 lab=y[9:0]}
C {devices/lab_pin.sym} 420 -260 0 0 {name=l33 lab=vdig}
T {precharge y in half a cycle} 440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MN2[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l34 lab=y[9:0]}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l35 lab=x[9:0]}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l36 lab=c[9:0]}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l37 lab=vss}
T {evaluate y, 2-stack} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MN3[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l38 lab=c[9:0]}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l39 lab=s[8:0],ckb}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l41 lab=vss}
T {as MN2} 440 -70 0 0 0.2 0.2 {}
T {---- stage 3: s = not y while ck high ----} 800 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=MP4[9:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l42 lab=vdig}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l43 lab=y[9:0]}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l44 lab=s[9:0]}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l45 lab=vdig}
T {s rise into next stage and own latch, about 12 fF} 840 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MN4[9:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l46 lab=s[9:0]}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l47 lab=s[8:0],ckb}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l48 lab=d[9:0]}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l49 lab=vss}
T {3-stack s fall, wider} 840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MN5[9:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l50 lab=d[9:0]}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l51 lab=y[9:0]}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l52 lab=e[9:0]}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l53 lab=vss}
T {as MN4} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MN7[9:0] l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 10 0 0 {name=l54 lab=e[9:0]}
C {devices/lab_pin.sym} 780 40 0 0 {name=l55 lab=clrb}
C {devices/lab_pin.sym} 820 70 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 820 40 0 0 {name=l57 lab=vss}
T {opens s pull-down in clear; as MN4} 840 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 140 0 0 {name=MP6[9:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 110 0 0 {name=l58 lab=vdig}
C {devices/lab_pin.sym} 780 140 0 0 {name=l59 lab=clrb}
C {devices/lab_pin.sym} 820 170 0 0 {name=l60 lab=s[9:0]}
C {devices/lab_pin.sym} 820 140 0 0 {name=l61 lab=vdig}
T {clear: s high, static only} 840 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -60 0 0 {name=Cw3[9:0] model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -90 0 0 {name=l62 lab=s[9:0]}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l63 lab=vss}
T {s to next stage, local} 1020 -70 0 0 0.2 0.2 {}
T {---- count outputs ----} 1200 -340 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 -260 0 0 {name=xq[9:0] VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1260 -260 0 0 {name=l64 lab=s[9:0]}
C {devices/lab_pin.sym} 1340 -260 0 0 {name=l65 lab=q9,q8,q7,q6,q5,q4,q3,q2,q1,q0}
T {q = not s; keeps the logic's load off s} 1260 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -140 0 0 {name=Cw4[9:0] model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l66 lab=q9,q8,q7,q6,q5,q4,q3,q2,q1,q0}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l67 lab=vss}
T {q to the logic, between blocks} 1320 -150 0 0 0.2 0.2 {}
T {---- clock inverter ----} -400 320 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 380 0 0 {name=xck VDD=vdig VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} -340 380 0 0 {name=l68 lab=clk}
C {devices/lab_pin.sym} -260 380 0 0 {name=l69 lab=ckb}
T {counts falling edges of clk (L1); drives four gates of stage 0} -340 400 0 0 0.2 0.2 {}
