# qdiv and lanebuf tails above their budget

The operating point of nevquad_core at tt (build/wip/loop/op_tt) read
4.77 mA in each lane buffer against 4.0, and a 2.5 ns run of the tank
with its loads (build/wip/loop/qd_tt) read 6.21 mA in qdiv against 6.0
and 4.20 mA in a lane buffer while switching. The tail units
(sg13_lv_nmos 2u/0.5u on nbias) were sized for 100 uA at the bias cell's
Vds; at the tails' own Vds they carry 104 to 119 uA.

Fix: lanebuf's units 1.58u wide (40 of them) with its loads lengthened to
1.07 um so the swing stays 0.36 V; qdiv's units 1.92u wide (30 a latch).
The same 2.5 ns run with the new tank (amplitude code 4) then read
5.57 mA in qdiv and 3.88 mA in a lane buffer; cml2cmos read 0.30 mA
against 0.35.
