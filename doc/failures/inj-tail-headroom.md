# injpair: tail DAC compressed by the emitter node's headroom

The first tail DAC put 20 units of w = 2 um under a 0.6 V emitter node,
behind the power-down switch. At the nominal code the tail needed 0.4 V of
overdrive, the units left saturation (tail drain 0.28 V) and the current
stopped rising with the code: 2.77 mA at code 4 against a linear 3.2 mA, and
the weak fractions came out 0.20 instead of 1/6 (design run of injpair alone
at tt, slow, fast, build/wip/inj/cells).

Fix: the tail units are w = 2 um at a quarter of the unit current (63 units
at code 1), so the overdrive is small, and the power-down switch is 40 um
wide. The same run reads 2.00 mA at code 1 and 2.46 mA at code 4 at tt, a
linear DAC at every corner, and weak fractions of 0.197, 0.166, 0.144 and
0.127 for weak_sel 0 to 3.
