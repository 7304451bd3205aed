# Transistor loop run: not in lock at the step, judged against that phase

The transistor run is meant to start in lock, so its measure took the
phase of the four pulses before the step as the null for judging signs
(L5). Three runs with the mended elflop (schematic) did not start in
lock:

- amp code 4, codes 33/60 (the loop fits' code; build/wip/elflop/tr_tt):
  the swing rose from 0.45 to 0.55 V a side between 5 and 30 ns, the
  tank's free frequency moved with it, and the tank sat 19 ps from the
  injection null before the step (90 degrees: detuned by about f_L); after
  the 10 ps step its phase moved at about 1.15 ps a period toward the null,
  past the pre-step point (the fine codes were not recorded, so whether the
  logic retuned the tank or it slipped is not known). The tank's crossing
  sat on the pulse centre, the counting boundary, and the count read 15
  and 17 in adjacent periods.
- amp code 1, codes 33/41 (the calibrated code at tt; build/wip/elflop/tr_tt_amp1):
  the first pulses met the tank's start from its initial condition (errors
  -50, -25, -4 ps against the null) and the phase was still pulling in
  when the step came, 13.5 ps from the null.
- slow, amp code 4, codes 20/76 (build/wip/elflop/tr_slow): 20 ps from the
  null at the step, still pulling in at the end (6.9 ps).

In all three, elflop named every pulse after the start early, the tank being
early of the null at every one (the amp 1 run: 26 pulses from 18.5 to
3.0 ps early), and the decisions winsync handed over followed; judged
against the phase before the step, 9, 14 and 15 of elflop's own read as
sign errors, against the null 1, 2 and 2, all in the tank's first three
periods.

Fix (benches/loop/run.py, transistor_figures): signs are judged against
the null, the injection fit's lock point at the corner (18.9 to 19.6 ps at
every corner, a quarter tank period), on the branch of the record nearest
the phase before the step; the cycles are counted between instants half a
tank period before the null crossing, from the third period on. Left open:
the run still does not start in lock, so it judges early errors only and
its settling fit sees the pull-in and the step together (undecided); its
start must come from a probe of the tank's start, as the injection fit's
now does.

Causes found after (runs build/wip/design/loop_<corner>, cells of 33c8b06):

- The fits ran at the reset tail code 4 and the transistor run at the
  calibrated code (1 at tt, 6 at slow, 0 at fast); the tank's frequency
  moves with the code, 10 MHz at tt and 38 MHz at fast at fine 0 of the
  band, so the fit's code left the transistor run's tank detuned by up to
  twice f_L (at fast it slipped a cycle: 15 in one period). Fix: every
  bench that fits runs the logic's amplitude calibration first, on the osc
  bench's decks, and fits at its code (benches/loop/run.py
  calibrate_amplitude); tests/cases/plant holds fits at 1, 6 and 0.
- The operating point sees every code from the logic at 0: the
  co-simulation drives its preset codes only once it first runs, at the
  host reset's release, and the banks' nodes then settle for about 5 ns
  while the tank's period slides from 70 to 78 ps. The first pulses met a
  tank at the wrong frequency (counts 17, 17, then 16), and elflop's only
  sign error at tt was the first pulse, 47 ps from the null. Fix: the
  reset is released at 0.1 ns, the reference starts after a 6 ns warm-up,
  and a probe run of the same deck with the reference held low gives the
  tank's crossings there, so that the first pulse meets the tank at the
  fit's settled phase (run.py probe_start).
- The kicks were judged against the fit's null; with the start still off
  they counted as wrong while the phase crossed the null on its way to the
  run's own lock point. They are now judged against the fitted final phase
  of the step response (injmeas.settling_fit).
