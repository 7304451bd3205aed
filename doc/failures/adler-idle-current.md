# Injection strength read with the pair's own current

The first runs of adler.py took f_L from the f0 component of injpair's
collector currents as they stand. At tt (schematic, coarse 35, fine 47,
tail code 1) that read 83 MHz strong and 73 MHz weak against 17 MHz from the
step's settling: the collectors carry a current at f0 with or without
pulses, the pair's own C_bc and C_cs (7.4 fF a side, 256 uA) on the tank,
which is part of the tank's C, not injection. Taken off with the admittance
of a free run (reference held), strong read 19.0 MHz, but weak still moved
by 15 to 70 % between the halves of its window: the free run's admittance
was measured at another swing and tail state, and its error (0.4 fF, about
14 uA) is as large as the weak injection (9.5 uA).

Fix: the idle admittance (G + j w0 C, and a constant) is fitted in the
measured window itself on the samples more than 100 ps from every pulse
centre, and its current taken off; the weak run is weak from its start,
since after a switch from strong the tail node settles for more than 12
reference periods. tt then reads 19.03 MHz strong and 2.95 MHz weak, each
window's halves within 1 % (build/wip/loop/inj_tt).
