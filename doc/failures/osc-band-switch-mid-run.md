# osc: a band's two ends in one run read the second end off

To halve the band runs, one run at coarse 35 (tt, amp code 1, every tank
load, schematic) started at one end of the fine bank and switched all 128
units at 0.66 ns (the window's 16 inverters and a 112-unit group with its
inverters on the bank's fx rails), then read the other end over 0.35 ns
windows from 0.8 to 1.55 ns. Against the static band runs of the same
code (12.834925 GHz at fine 0, 12.739181 GHz at fine 128):

| run | end before the switch | other end after it | error |
|---|---|---|---|
| fine 0, then 128 | 12.834817 GHz | 12.760356 to 12.758404 GHz | +21.2 to +19.2 MHz |
| fine 128, then 0 | 12.738929 GHz | 12.831020 to 12.830720 GHz | -3.9 to -4.2 MHz |

The fine range reads 75.5 MHz switched up against 95.7 MHz static. Cause:
the units' gates sit on the fx rails, biased through 40 kohm rppd from vfx
behind 135 fF couplers; the charge that 128 units take or give moves the
rails' level, which returns over several nanoseconds (the up-switched run
falls only 2 MHz over 0.75 ns). Runs: build/wip/osc/sw (up35, dn35;
static runs build/wip/osc/base_tt).

Fix: the band sweep keeps one static run at each end of each band. The
fine step is read the same way (static runs at code and code + 1, both over
the same window), since a unit switched mid-run also reads its step before
the rails recover.
