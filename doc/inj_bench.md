# Injection bench

`benches/inj/run.py` (signoff bench `inj`) runs plain ngspice decks at the
corner; Python writes each run's parameters (`inj_params.spice`) and the
corner's includes (`corner.spice`), runs the decks side by side (2 at once,
`INJ_JOBS`), and measures. Every figure below is from the schematic.

## Decks

| deck | what | length |
|---|---|---|
| `pulsegen.cir` | pulsegen into injpair (collectors on vdd) and elflop's strobe inputs; strong, then weak from 3.4 ns | 5 ns |
| `inj.cir`, free | tank_core, merged fine bank, benches/lib/tank_loads.spice (every load of the chip), injection off | 3 ns |
| `inj.cir`, step | strong lock for 28 reference periods, a 10 ps reference step, 16 periods more | 55 ns |
| `inj.cir`, spur | strong pull-in for 28 periods, weak for 128, FFT over the last 16 | 215 ns |
| `inj.cir`, drift | pulses off, strobes on, 12 codes off: the tank slides about 1 ps a period | 120 ns |

The code search (coarse by thirds at fine 64, then fine 48 and 80) takes
8 to 10 free runs.

## Figures

- `bandwidth_mhz`: strong f_L from the step's settling constant tau,
  g = 1 - exp(-T_ref/tau), f_L = f_ref g / 2 pi (one quantity, L4).
- `spur_dbc`: FFT of tp - tn over 16 whole reference periods (rectangular
  window, every line of a locked record on a bin), sidebands at 15 and 17
  f_ref against 16 f_ref, worst of the two codes one fine step either side
  of the code nearest 16 f_ref. The window must be whole periods, the
  carrier the largest line, the off-grid lines 60 dB down, and every period
  of the window exactly 16 tank cycles, or the bench fails.
- `spur_phase_dbc`: the same sideband from zero-crossing times against an
  ideal clock (narrow-band PM, beta/2); `lane_spur_dbc`: the sideband of
  ck0 - ck180 at 7 and 9 f_ref against 8 f_ref.
- pulse generator: tau, strobe spacing, dead band half-width
  |spacing - T0/2| / 2 and the strobe midpoint against the pulse centre, in
  both modes; the largest LV terminal pair and HBT Vce in pulsegen, injpair
  and elflop.

## Entry points for other benches

```python
import run as inj          # sys.path: benches/inj
setup = injsim.Setup(run=folder)          # corner from signoff's environment
inj.find_codes(setup, amp)                # -> coarse, fine, fine step (Hz, signed), f at fine
inj.measure_injection(setup, coarse, fine, strength="strong", amp=None, wsel=1)
    # -> dict f_lock (Hz), tau_step (s), gain, pulse_width (s), pulse_delay (s),
    #    settled_error (s), swing (V a side)
inj.measure_turns(setup, coarse, fine, strength="weak", amp=None, wsel=1,
                  injection=None, free=None)
    # -> dict offset (s), half_width (s), early_turn, late_turn, null (s)
```

`measure_turns` takes the injection null from a locked run at (coarse, fine)
and the free frequency there (null = settled error - asin(detuning / f_L) /
2 pi f0), then holds the pulses off at 12 codes away so the tank drifts past
the null, and reads early and late once a reference period.

## CPU

Measured at tt on a shared machine (see each run's line in the bench log):
pulse generator deck 70 s; a free run 45 to 55 s; the decks with the tank
about 17 s of CPU a simulated nanosecond with KLU (73 s with the default
solver, doc/failures/inj-bench-cpu.md).

## Runs

tt, schematic, `signoff sim signoff/nevquad.toml inj --corner tt --out
build/wip/inj/tt -j 2` (amp code 1, weak_sel 1):

- pulse generator deck: tau 43.53 ps; strong spacing 43.16 ps, dead band
  2.05 ps; weak spacing 49.00 ps, dead band 4.97 ps; strobe centre 1.72 /
  0.80 ps after the pulse centre; 7.45 mA; 70 s CPU.
- codes: coarse 26, fine 35 nearest 12.8 GHz (12.80003 GHz), fine step
  -0.732 MHz (free runs of 45 to 64 s CPU each).
- step run (16 strong periods, 10 ps step, 16 more; 800 s CPU): tau 7.22 ns,
  g 0.159, f_L 20.2 MHz, pulse width 43.4 ps, reference edge to pulse
  centre 103 ps, swing 0.450 V a side. The strong pull-in had not finished
  before the step (0.45 ps a period), so the bench's check refuses this
  record; the figures come from the free-end fit of the settling after the
  step, outside the bench. Pull-in is now 28 periods.
- spur run at fine 34 (16 strong periods, 48 weak, 16 in the window; 1874 s
  CPU): 16 tank cycles in every period, weak f_L about 4.1 MHz (tau 38 ns,
  from the settling after the switch, which still held the end of the
  strong pull-in), but the phase still drifted 0.07 ps a period in the
  window; the spur measurement refused the record (off-grid line -35.7 dB).
  No spur figure. The spur runs now settle 128 weak periods.
- spur run at fine 36: stopped (no CPU left before the deadline).
