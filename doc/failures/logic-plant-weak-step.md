# The logic's plant took one tank for both strengths and a band from the pulse width

**Seen in.** On transistors, at the same codes, the tank runs faster under
weak injection than under strong (+8.0 / +10.1 / +4.6 MHz at tt / slow /
fast), 1.4 to 2.9 times the weak lock range, and each strength has its own
injection null and its own elflop turns. The logic's plant (model/plant.py)
took one turn-on shift for both strengths, one null, an elflop dead band
derived from the strong pulse width and a planned weak strength, so the
model bench's lock_time_us and the logic bench could not fail the way the
chip does.

**Cause.** The plant was written before the weak strength, the nulls and the
turns were measured; nothing in it could move the tank at the hand-over from
strong acquisition to weak tracking.

**Fix (model/plant.py, model/plant_params.py, model/params.py,
benches/logic/cases.py, benches/model/run.py).** The plant takes from the
corner's characterisation each strength's Adler f_L, its null (tank crossing
after the reference edge at that null), its elflop turns (against the
strength's own null, both read from the reference edge) and the weak step: under
weak injection the tank runs weak_step above its frequency under strong
injection at the same code. A characterisation without any of these keys, or
one whose turn run was refused, builds no plant at that corner, and every
figure on it fails.

**What the fixed plant shows.** On the made-up copy tests/cases/plant_handover
(the committed characterisations of 513099a with the weak step typed in and
the nulls made from the turn runs' pulse delays and nulls; model, not a run
of the cells), the RTL on the plant, the model bench's lock-time part (its
reader, then the lock-time sweep: targets 12.48 to 13.12 GHz at 10 MHz,
count errors -1, 0, +1, 195 runs a corner):

| plant | tt | slow | fast |
|---|---|---|---|
| weak step +8.0 / +10.1 / +4.6 MHz | all lock, worst 3.316 us | no plant: weak turn run refused | none of 195 locks in 8 us |
| weak step 0 | none of 195 locks | no plant | none of 195 locks |
| weak step 0, strong band centred on its null | all lock, worst 3.063 us | no plant | all lock, worst 2.913 us |

The strong turns lie 5.6 ps (tt) and 8.2 ps (fast) after the strong null
with almost no dead band, so strong acquisition leaves the tank about 7.5 MHz
(tt) and 11 MHz (fast) slow against the reference. At tt the weak step
(+8.0 MHz) nearly cancels that and the weak lock holds; with either error
alone it does not. At fast the +4.6 MHz step leaves about 7 MHz against an
f_L,w of 3.4 MHz: the weak phase slips, the RTL hands back to strong
acquisition and over to weak again every 0.8 us and never raises lock.

**Open.** The cells: the strong band's place against the strong null and the
weak step (the pulse generator, elflop and injpair). The settling run
(benches/loop/settling.cir) now takes the weak step (the oscillator's free
frequency moves by weak_step while inj_weak is high) and each strength's
null (the kick's sine and elflop's null move by null_gap under weak). On
the made-up tt copy (tests/cases/plant_handover/tt, settling run at tt,
behavioural blocks, the RTL in d_cosim, build/wip/settling of the settling
worktree): weak step +8.0 MHz, locked 1 at 979 ns, residual detuning
-0.511 MHz, the held phase 7.91 ps behind the strong null; weak step 0
(the same copy, weak free shift set to 0), locked 0 (no lock window),
residual -7.062 MHz, inj_weak high in 857 of 2801 captured cycles and
lock never raised. As the
model's plant, at tt the loop locks only because the step nearly cancels
the strong band's offset.
