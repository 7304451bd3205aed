# pulsegen: LV oxides across 1.5 V

The first pulse generator held vdd across four sg13_lv_nmos trim capacitors
(gate on the delay cells' outputs, channel at vss). Reading the netlist for
the same hazard found three more: the CMOS-to-CML converter's input pair and
the enable level shift have vdd on the drain of the off device with its gate
at 0 V (1.5 to 1.575 V gate to drain), and the mid-level sink holds 1.43 V
drain to source.

Fix: the trim capacitors, the converter pair and the enable shift are
sg13_hv_nmos; the enable shift is 10 um wide so that 1.2 V logic still
steers its 100 uA at slow (at 1 um it sat at 70 mV and held the pulses off);
the mid-level sink sits under an npn13G2 cascode with its base on vdig. The
delay cells were re-trimmed for the HV capacitors (w = 10.4 um a side).
