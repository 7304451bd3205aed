# pulsegen: 7.45 mA against its 5.0 mA budget

The strobe gates (0.6 and 1.2 mA) came on top of a pulse generator already
sized for sharp edges at low resistance: a 1.2 mA NOR into 250 ohm with
16 um HV loads, 0.8 mA lead and trail buffers, a 0.6 mA buffer after the
converter. benches/inj/pulsegen.cir read 7.45 mA at tt (schematic,
build/wip/inj/pgc); the transistor run's 5.72 mA was taken before the
strobe gates were added.

Fix: every stage keeps its 0.3 V swing at less current and more
resistance: converter 0.3 mA, buffer 0.4, delay cells 0.2 each into
1.5 kohm, lead and trail buffers 0.4, NOR 0.8 into 375 ohm with Nx = 1
devices, lead gate 0.5, trail gate 0.6, the gates without dummy devices
(their emitter capacitance no longer scales with the smaller tails), the
enable shift at half a unit. The trims were re-sized for the higher
resistances. Same deck: 4.63 mA at tt, 3.96 at slow, 4.49 at fast
(schematic, build/wip/pulsegen/runs/sch3).
