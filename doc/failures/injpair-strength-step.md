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
  2 + 6 + 1 wsel0 + 3 wsel1 units, D = 8, 9, 11, 12 (was 10, 12, 14, 16):
  with the pair's pulse feed-through neutralised, the old fractions read
  f_L,w 2.48 / 2.53 / 2.28 MHz (tt / slow / fast, build/wip/h2/new_*),
  under the 2.7 to 3.3 MHz range at the logic table's codes; slice A's tail
  switch M2 is 10 um (it carries at most 0.6 mA; the 40 um switch's
  capacitance on its emitter slowed the weak slice).

Probe deck at the characterisation's tail codes (weak - strong free-running
frequency, both parts; build/wip/h2/probe, candidate 5 with the old weak
fractions): tt -0.3, slow -0.1, fast -0.3 MHz.

- keepers MKB and MKD (LV NMOS w = 0.15 um, l = 10 um, gate on vdig,
  about 1 uA) give the idle pair's emitter (emitter_d strong, emitter_b
  weak) a DC path: without them the pulsegen bench's deck (no rshunt) failed
  its operating point ("timestep too small", build/wip/h2/pg_new). The same
  on both emitters, so the two strengths still see the same currents.

## Measured on the cell before the keepers (schematic, adler.cir's deck)

The adler and free-running runs in the table were made on 893d7ad, before
MKB and MKD (1 uA a keeper against 0.26 to 0.66 mA in slice A). Run again
with the keepers (build/wip/h2/kp_tt, kp_tt2, kp_slow): tt strong f_L
16.60 MHz, weak 3.00 MHz, step +0.34 MHz (idle +0.91, conducting -0.58);
slow weak f_L 2.82 MHz, and against the slow strong run without keepers a
step of -0.20 MHz (one run each side of the change); the slow strong run and
both fast runs were not repeated.


The pair's idle capacitance is now 17.5 / 19.6 / 15.8 fF a side (was 7.45 at
tt, wire estimate of 1 fF on tp and 2 fF on tn included): the tank's bands
sit about 105 MHz (3 coarse codes) lower. The free-running tank at tt
(reference held, build/wip/h2/free_tt) is 12800.7 MHz at coarse 32, fine 62
(12695.7 at the old characterisation's coarse 35); slow c19 f75 12804.8 MHz,
fast c49 f48 12801.6 MHz (build/wip/h2/free_slow, free_fast). The plant
characterisation (tests/cases/plant) was made on the old cell and was not
run again here.

adler.py's runs (build/wip/h2/run_one.py: its probe and one run, read by
build/wip/h2/readruns.py with adler.py's span_figures). adler.py's span
rule (at least 40 deg of phase over the fitted periods) refuses the weak
run at a code where the weak lock now nearly holds, and the strong run at a
code a few MHz off; so the strong run is taken at the code nearest
12.8 GHz and the weak run 8 to 14 fine codes higher (a few MHz above the
reference, as the old cell's weak run sat). The step is built from the
parts each run fits (idle capacitance and the conducting part's detuning),
which do not depend on the code to first order.

| corner | codes strong / weak | f_L strong | f_L weak | step weak - strong (idle, conducting) | run folders |
|---|---|---|---|---|---|
| tt | c32 f62 / f54, amp 1, wsel 3 | 16.34 MHz (was 17.83) | 3.02 MHz (was 2.82) | +0.31 MHz (+0.84, -0.53); was +9.0 (+6.96, +2.02) | build/wip/h2/fin_tt; old cell base_tt |
| slow | c19 f82 / f68, amp 6, wsel 0 | 9.32 MHz (was 11.36) | 2.81 MHz (was 3.32) | +0.57 MHz (+0.51, +0.06); was +10.1 | build/wip/h2/fin_slow |
| fast | c49 f50 / f40, amp 0, wsel 3 | 24.16 MHz (was 18.18) | 2.94 MHz (was 3.38) | -0.15 MHz (+0.50, -0.65); was +4.6 | build/wip/h2/fin_fast |

The old cell's slow and fast steps are the make plant run's (513099a), not
run again here. The strong and weak locked currents' angles now lie 18.6 /
26.9 / 6.2 deg apart (tt / slow / fast), against 29.1 / 42.8 / 2.6 deg
before; the strong lock phase moved 10.6 deg (tt) with the neutralisers.

Terminal extremes at fast (probe deck, ideal swing on the collectors,
build/wip/h2/probe/extremes.py): HBT Vce at most 1.476 V (QB1, strong;
amp code 0, 0.42 V a side, the calibrated fast swing), 1.507 V at 0.45 V a
side and 1.531 V at amp code 7 and 0.45 V: over 1.5 V at the top of the
calibration window; LV MOS at most 1.26 V (gates on vdig).

The pulsegen bench's deck (benches/inj/run.py's pulsegen_run at tt, with
the keepers; build/wip/h2/pg_new2, 33 s CPU) against the same deck with the
old cell (build/wip/h2/pg_old): pulse width 41.04 / 40.67 ps strong / weak
(was 42.38 / 42.11), strobe centre 0.94 / 2.60 ps after the pulse centre
(was 2.53 / 4.32), dead band 0.82 / 5.02 ps (was 0.84 / 5.08); largest HBT
Vce there 1.048 V (DB1), LV 1.259 V (MBW).

## Left open

- strong f_L moved: -8 / -18 / +33 % (tt / slow / fast); the injection
  bandwidth row (80 MHz) keeps its margin, but the lock-time and loop runs
  take f_L from the characterisation and were not run again;
- the tank's bands moved about 105 MHz down: the plant characterisation,
  the osc bench's range rows and the benches' code tables need a new run;
- the pulse lines carry three Nx = 1 bases and an Nx = 2 neutraliser a side
  (one Nx = 2 base before): the strobes moved 1.6 / 1.7 ps against the pulse
  (pulsegen deck above); the turn runs on the tank were not run again;
- slow strong, fast strong and weak, the free-running and the extremes runs
  predate the keepers;
- the design probe deck (ideal swing) still fails its operating point at tt
  in the strong idle run with this cell (build/wip/h2/probe); not looked
  into; the bench decks run (adler.cir with rshunt, pulsegen.cir without);
- HBT Vce 1.507 V at fast with 0.45 V a side (above).

CPU (ngspice logs): adler runs 0.38 ks on the old cell (base_tt), 1.87 ks on
the revision with weak units 7 + 2 + 4 (new_tt, new_slow, new_fast), 1.27 ks
on this one (fin_*); free-running runs about 0.5 ks; the probe decks
(build/wip/h2/probe, seconds to a minute each) were not summed.

