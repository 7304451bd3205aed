# bank_fine: MIM units behind the coupler cannot make a 0.9 MHz step

The first fine bank hung 128 units of two minimum MIMs (2 fF) and a switch
on fx, behind 135 fF series couplers. A unit then changes fx by about
0.9 fF, and the 128 units move fx's capacitance by about 115 fF, which is
as large as the coupler: the tank step (Cs/(Cs+Cx))^2 falls about 2:1 from
code 0 to code 128 (hand arithmetic on the cell's values; the bench read
2.58 MHz at slow). With the largest step held to 0.9 MHz the mean step is
about 0.65 MHz and the range about 1.7 coarse steps of 45 MHz, short of 2.
Keeping the unit and making the bank linear takes a fixed capacitance on fx
several times the switched part, which loads the tank with 200 to 450 fF a
side (hand arithmetic), more than the whole tuning budget.

Fix: the unit is a pair of switched MOS capacitors (sg13_lv_nmos w=0.2u
l=0.13u, gate on fx, sources and drains on the control), 0.15 fF on to off
at fx with 0.25 fF left when off. The 128 units move fx by 19 fF against a
coupler of 135 fF, so the step falls only about a tenth across the code,
and the bank loads the tank with about 40 fF a side. fx is biased at 0.6
vdd, so in each state the gate stays on one side of threshold with fx's
swing of about 0.3 V (a MOS unit on the tank itself, at vdd with 0.45 V of
swing, would cross it: finding R10). The step now follows the LV oxide
(-8 % at ss, 105 C) while the coarse step follows the MIM (+10 % at cap
wcs), so the fine range in coarse steps is lowest at slow.
