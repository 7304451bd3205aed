# inj bench: a detuning table made of runs on two netlists

A design run of the spur chain at tt (schematic) read the weak free
frequencies at fine 41, 47 and 53 of coarse 35 from runs made at 10:59 UTC
and those at 59 and 63 from runs made at 11:50 (build/wip/spur/runs/tt1
and tt3): steps of -0.768 and -0.765 MHz a code up to 53, then -1.26 MHz a
code from 53 to 59. The chain's parabola through the first three codes put
fine 59 at +0.08 MHz; its own run read -2.92 MHz, and the held codes and
sides moved two codes between the two plans.

Cause: the design driver copied runs from an earlier folder when the
parameters matched, and the netlists in build/cells changed in between
(among them the divider revision with div8buf's pass and park pairs, commit
e18ea38, and qdiv's load resistors, 8d4c0bd): the tank's loads moved its
frequency. The chain itself never
reuses a run; every run of one chain reads one netlist. A fresh chain
(build/wip/spur/runs/tt5, one netlist) read +11.168, +6.560 and +1.977 MHz
at 41, 47 and 53: -0.768 and -0.764 MHz a code, 2.65 MHz below the first
runs at every code.

Fix: design runs copy no run across a change of the cells (the run folder's
cells.spice is compared, not only the parameters), and the chain measures
the weak detuning at every code it plans with rather than carrying a
parabola past its runs.
