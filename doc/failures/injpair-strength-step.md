# injpair: the tank's frequency stepped between strong and weak injection

On transistors, at the same codes, the tank ran free +8.0 / +10.1 / +4.6 MHz
higher under weak injection than under strong at tt / slow / fast: 2.9 / 2.9
/ 1.4 times the weak lock range (f_L,w 2.8 / 3.3 / 3.4 MHz; the make plant
run of 513099a). So the hand-over from strong acquisition to weak tracking
let weak injection slip.

## Cause (tt, schematic)

adler.py on the committed cell at the characterisation's codes (coarse 35,
fine 62, amp 1, weak_sel 3; build/wip/h2/base_tt): the pair's idle
capacitance 7.45 fF a side strong against 6.78 fF weak, +6.9 MHz of step;
the quadrature of its conducting admittance a detuning of -1.39 MHz strong
against +0.63 MHz weak, +2.0 MHz; in all +9.0 MHz (the weak run did not
hold).

A smaller deck (build/wip/h2/probe: pulsegen and injpair alone, an ideal
0.424 V sine a side on the collectors, reference held and at four tank
phases) gave the same split (idle +6.3, conducting +1.7 MHz) and each side
alone: the off device on tp 5.2 fF in both strengths, the conducting device
on tn 9.43 fF at the strong tail and 8.21 fF at the weak one. Between pulses
the whole tail sits in the tn device, its collector near saturation at the
tank's trough; the charge it holds grows with its current, and concavely (a
weak tail of 1/8 keeps 70 % of it). So the idle step is that device's
current, and a dummy on a separate tail carrying strong minus weak (trial 1)
overshot: weak 2.6 fF more than strong, -27 MHz.

The conducting part scales with the switched current: with the idle part
mended (trial 2) it still read +1.4 MHz. It is the swing coupled through
C_bc onto the pulse lines, which moves the switching with the swing.

## Fix

injpair is two slices and a dummy pair, all npn13G2 Nx = 1:

- slice A (QA1 on tp, QA2 on tn) injects in both strengths, its tail 2/D of
  the total;
- slice B (QB1, QB2) takes the rest of the tail; strong, its tail runs
  through MBS into QB1/QB2 and injects; weak, through MBW into the dummy
  pair DB1/DB2, both collectors on tn;
- the total tail is the strong tail of before in both strengths, and the
  split depends on wsel alone: the same devices carry the same currents on
  tn between pulses in both strengths, and the pulse lines carry the same
  bases (QB1 and DB1 identical);
- neutralisers QN1 (collector tp, base and emitter on pulse_n) and QN2
  (collector tn, base and emitter on pulse_p), Nx = 2, C_bc replicas of the
  two slices' devices on each side (DB1 and DB2 cancel each other);
- slice B's tail DAC is a copy of slice A's on vtb, fed through a PMOS 1:1
  mirror from replicas of the vtail diode's D - 2 units; the vtail diode is
  2 + 7 + 2 wsel0 + 4 wsel1 units (the 8 fixed weak units went to 7 so that
  f_L,w stays in its 2.7 to 3.3 MHz range with the dummy's pulse feed-through
  gone); slice A's tail switch M2 10 um (it carries at most 0.6 mA; the
  40 um switch's capacitance on its emitter slowed the weak slice).

Probe deck at the characterisation's tail codes (weak - strong free-running
frequency, both parts; build/wip/h2/probe, candidate 5): tt -0.3, slow
-0.1, fast -0.3 MHz.

