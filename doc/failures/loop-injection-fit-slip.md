# Injection fit slipped a cycle at slow

With the pull-in cut from 28 to 20 reference cycles, the slow corner's
injection fit (build/wip/loop/sim_slow) counted 15, 16, 16 cycles over the
last periods before the step: the tank had not pulled in from its start
phase. Fix: 28 cycles again, as the first landing had at every corner.
