# osc_core: the base switch gate lifted over vdig by the tail

osc_core's base switch XMSB (64 um, 0.13 um) and the tail gate pass
XMPASSN share en_b, a kit buf_1 output on vdig held by the MIM CG0. In the
osc bench of the committed cells at fast (make plant run, schematic, top
band: coarse 0, fine 0, amp code 0) en_b read 1.198 to 1.304 V after 1 ns
and 1.3276 V at 0.35 to 0.5 ns, against vdig 1.26 V: 1.3276 V gate to body
on both devices and drain to source on the buffer's NMOS, over the 1.32 V
of lv_oxide_osc. The tail swings 0.43 to 0.74 V at 2 f0; through XMSB's
gate to tail and db (about 60 fF, estimated from the ripple's ratio to the
tail's swing) against 100 fF it left 106 mV peak to peak on en_b. On top
of that ripple, en_b steps up as the tail's mean moves at start-up, and
the buf_1 takes about 1 ns to pull it back. CG0 had been raised from 30 to
100 fF without a rerun; the figures above are from that cell.

Fix: CG0 400 fF (16.4 um square) and the buffer a kit buf_4. The ripple is
41 mV peak to peak, and the step settles by 0.5 ns. Short decks of the
bench's own top-band run (build/wip/enb/, schematic): en_b peaks at 1.2805
V at fast (before: 1.3276 V), and osc_core's largest LV figure is 1.2909
V, the amp2 driver with its output low, which did not change. At tt, en_b
peaks at 1.2187 V (before: 1.2629 V). With only CG0 at 400 fF and the
buf_1, fast read 1.2991 V; with 600 fF and the buf_1, 1.2909 V. A gate
held this way is no longer driven by the tail, so the switch loads it
differently: the top band moves up by 6.7 MHz at fast and 9.2 MHz at tt,
and the bottom band (coarse 63, fine 128) by 11.2 MHz at fast.
