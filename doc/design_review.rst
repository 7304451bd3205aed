.. ============================================================================
.. design_review.rst             review findings and their state
.. ============================================================================

=============================
nevquad design review results
=============================

1. First review of the architecture
===================================

The plan was read against the requirements by reviewers who had no part in
it. Each finding below was shown by a worked case. Severity is *blocks lock*
(the loop cannot lock or cannot be trusted to), *misses a row* (a limit is
missed), or *costs margin*. The state is *met* where a run of this project
shows the fix working, and otherwise *pending* with the key of its row in
``signoff/pending``.

The table gives each finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - A truncating binary search leaves the target up to 115 MHz from the
       chosen band, past the end of the fine bank; a reachable target can end
       in livelock or calibration failure at the slow corner.
     - blocks lock
     - Coarse window Wc = 64, band pick between codes k and k+1 with
       Wf = 128, re-centre when the fine code ends outside its middle half,
       fine range at least 2 coarse LSB at every corner.
     - Logic bench on the model with targets swept over two bands, count
       errors -1, 0, +1; named cases in ``tests/cases/``.
     - pending (logic_bench); the model's sweep over two bands locks every target
   * - R2
     - The tank load changes between search and lock (div8 input current
       switched), shifting the frequency by more than the lock range.
     - blocks lock
     - div8buf always biased with the gate after it, injpair tail on in
       search with static inputs, elflop always on.
     - Oscillator bench ``load_shift_mhz`` at one code, search against lock
       loading.
     - missed after the finer fine step: 1.29, 1.51 and 0.84 MHz at tt, slow and fast, 1.62, 2.12 and 1.00 fine steps against 1 (osc bench row load_shift, pending)
   * - R3
     - A count window gated on the logic clock can be one reference cycle
       long or short at some supply and temperature.
     - blocks lock
     - winsync re-times the gate on the reference edge at refdiv8 state 4.
     - Window bench on transistors (refdiv8, kit flops, winsync).
     - met at every corner (count_window_64, count_window_128)
   * - R4
     - Early/late enters the logic with no defined timing.
     - blocks lock
     - Re-timed on the same reference edge as the window.
     - Window bench with the decision toggling every reference cycle.
     - met at every corner (early_retimed, late_retimed)
   * - R5
     - The early/late null sat on one pulse edge, 4.5 to 5.5 ps from the
       injection null: residual detuning 11 to 21 MHz.
     - misses a row
     - I sampled at the pulse's leading edge, Q at its trailing edge, each
       through replica delays; a tau error becomes a dead band.
     - Loop bench prints the code where each decision turns.
     - turn codes printed; replica mismatch not yet checked
   * - R6
     - The spur case was taken at the wrong code and read aliased; pulse AM
       was not counted.
     - misses a row
     - 128 unary fine units, spur by FFT over whole reference periods at the
       tracked code +-1.
     - Injection bench at every corner.
     - pending (ref_spur)
   * - R7
     - Injection strength overstated 2.5 times; turn-on detuning exceeded
       the lock range.
     - costs margin
     - f_L budgeted 15 to 26 MHz from Adler with the 16th harmonic of the
       pulse; injpair 2 mA; turn-on detuning 8.5 MHz.
     - Injection bench prints f_L and the lock range beside the swing.
     - f_L and swing printed by the inj bench; lock range not yet
   * - R8
     - A phase-stillness lock test reads 0 on a locked loop.
     - misses a row
     - Lock defined over a window holding one fine code, 30 ns after a code
       change, exact counts, phase within +-(step/f_L/2 + 0.5 ps).
     - pytest cases on synthetic phase records.
     - met (tests/test_lockmeas.py)
   * - R9
     - The whole transistor loop exceeds its CPU budget.
     - blocks a row
     - Time 10 ns of the flattened deck first; above 30 minutes a corner,
       the two runs with each figure naming its run.
     - The recorded timing run.
     - two runs chosen (doc/loop_timing.md); both run in the loop bench in CI at every corner, on the corner's committed tank and injection fits (tests/cases/plant)
   * - R10
     - MOS terminals on a tank at vdd leave 0 to 1.32 V; MOS-capacitor fine
       units cannot switch.
     - blocks lock
     - MIM plus switch units with rppd-biased switch nodes; qdiv clock pair
       AC-coupled with gates near 0.8 V.
     - Oscillator bench MOS terminal extremes; qdiv clock pair Vds.
     - partly: the bank switch nodes now rest at 0.07 vdd; kit driver outputs still dip below vss (mos_terminal_floor)
   * - R11
     - A stopped reference freezes the logic with lock high.
     - misses a row
     - refmon clears lock and holds the sequencer asynchronously.
     - Logic bench case of a reference stop; reset test with the reference
       stopped.
     - met in the logic benches
   * - R12
     - Tuning range top margin 2.4 %.
     - costs margin
     - Fixed 400 fF, bank off 90 fF, switchable 280 fF a side.
     - Oscillator bench range rows at every corner.
     - met: range_low and range_high at every corner
   * - R13
     - Quadrature and duty budgets had no derivation.
     - misses a row
     - Derive both from the first mismatch run.
     - qdiv and lane benches with 20 samples.
     - pending (quad_error, lane_duty)

2. Second review of the plan
============================

Four more cases were found by reading the plan and the specification. Each
was checked against the design as built, by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - Gating the pulse generator's reference input to turn injection off
       also stops the strobes that feed refmon; ref_ok then holds the
       sequencer in start, where injection stays off, and the chip never
       starts.
     - blocks lock
     - pulsegen has an ``inj_en`` input that gates only the pulse output;
       lead, trail and the reference copy for refmon keep running.
       injpair's ``en`` stays a power-down only.
     - pulsegen with refmon while ``inj_en`` is low: ref_ok stays high.
     - fixed: ref_ok stays high with inj_en low (benches/inj/refmon.spice, tt)
   * - S2
     - A 1.4 MHz fine step needs 0.14 fF a side, far below the kit's
       smallest MIM (about 2 fF, which steps by nearly 20 MHz).
     - blocks lock
     - The fine bank sits behind series MIMs that attenuate each unit's
       step; every MIM is at or above the kit's minimum size; the added
       fixed load and the step's variation with code are budgeted.
     - Oscillator bench fine step at the ends and middle of the fine range.
     - fixed: 1.14 um units behind a 135 fF coupler, steps 0.98 to 2.07 MHz at tt
   * - S3
     - The monitor taps the divider, so it cannot see a duty error made in
       a lane buffer.
     - misses a row
     - The monitor takes its inputs from the lane buffer outputs and checks
       both lanes; its bench passes the distorted clocks through lanebuf.
     - Monitor bench.
     - not built yet (monitor); the rule stands in its pending row
   * - S4
     - A short reference loss forces the sequencer to start, so no clock
       edge sets lol and the loop re-searches even with re-search disabled.
     - misses a row
     - ref_ok low sets a sticky lol bit asynchronously; after a reference
       loss the sequencer leaves start only if re-search is enabled.
     - Logic bench case of a 200 ns reference stop with re-search disabled.
     - fixed: asynchronous sticky lol, case in tests/logic/function_tb.sv

3. Review of the first closed loop
==================================

The first landed loop was read by three reviewers (the tank and injection;
the dividers, lanes and counter; the loop bench, model and logic), who also
made short runs to show a case. The table gives each finding, its fix and
the run that covers it, with its state after the revision that carries the
fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - L1
     - tspc_cnt's first stage toggled on the rising edge of div8's bit 2, so
       a count ending at 4 to 7 mod 8 read 8 high and the search stepped the
       wrong way; 1 to 2 counts were lost at the window's start.
     - blocks lock
     - The first stage is clocked from the inverse of bit 2, and a kit buffer
       stretch holds div8buf's gate open past the window's end, where 3 to 4
       counts were lost.
     - Chained transistor run of div8buf, div8 and tspc_cnt behind the
       re-timed window, windows ending on every residue 0 to 7, at every
       corner and at the slow corner's top frequency (model bench,
       ``count_error``).
     - fixed at tt and fast in design runs of benches/counter (schematic): count 256/256, 260/260, 261/261, 262/262 at tt, 280/280 at 14.0 GHz at fast; missed at slow, where div8's first stage drops input cycles (counter_slow); the model bench that prints count_error runs outside CI (counter)
   * - L2
     - With no fine code inside the dead band, locked mode steps between two
       codes every 16 cycles; the lock detector counted agreeing cycles
       whatever their direction, so lock never rose.
     - blocks lock
     - A reversal between adjacent codes with no dead cycle between them
       counts as the null seen.
     - function_tb and the logic bench with dead bands of 0.3 and 0.7
       codes and the null at x.5.
     - met: function_tb and the logic bench (cocotb, plant model at each corner's parameters) lock and hold with dead bands of 0.3 and 0.7 codes; a pair of adjacent codes alternating three times counts as the null (logic bench failures 0, row logic_bench)
   * - L3
     - run_function.sh exited 0 whatever the failure count.
     - check cannot fail
     - The script fails on any count but 0; the fault script takes that exit
       as the catch.
     - The planted track fault (tests/logic/run_function_fault.sh).
     - met: the unpatched run_function.sh exits 1 on the planted track fault (36 failures)
   * - L4
     - The settling run's elflop null was the injection null by construction
       and its dead band derived, so residual_detuning could not fail; f_L
       was fitted as 1/(2 pi tau) but applied as a per-pulse gain.
     - check cannot fail
     - The turn phases of early and late against the injection null are
       measured on transistors at each corner, in both strengths, and the
       settling run takes them; g = 1 - exp(-T_ref/tau), f_L = f_ref g / 2 pi.
     - Injection bench turn phases; loop bench settling run.
     - fixed: g and f_L are one quantity in the fits and the model, and the step is fitted against a twin run with no step; the turn phases of both strengths are measured on the tank at every corner in make plant (turn runs beside Adler's runs) and the settling run takes them: on the make plant run of f90c7be (strong centres -1.52 / -0.26 / +0.74 ps, weak -1.04 / -0.86 / +0.53 ps from their nulls) it locks at tt, slow and fast (design runs, signoff sim; P8)
   * - L5
     - The transistor run paired each decision with the wrong pulse, and its
       logic left reset after the run had ended.
     - blocks a row
     - Each decision is paired with the pulse before its state-4 edge, the
       step lies 5 or more reference cycles before a logic clock edge, the
       settled error is taken before the step, and the logic leaves reset in
       its first two cycles.
     - Transistor run in the loop bench at every corner.
     - fixed: the transistor run pairs decisions from refdiv8's state bits and runs in the loop bench in CI at every corner, started after a 6 ns warm-up from a probe run at the fits of the calibrated tail code (loop-transistor-not-in-lock.md); kicks are judged against the run's own lock point, the step fit's final value with the characterisation's settling constant held (loop-transistor-step-record-short.md, second look): count_error 0 and sign_errors 0 at tt, slow and fast in the CI run of 9ffa979
   * - L6
     - The model's Python copy of the logic was one cycle short per count,
       hiding about 0.15 us of lock time.
     - misses a row
     - Lock time from the RTL itself against the plant model (cocotb on
       Icarus); the copy is no longer used for lock time.
     - Logic bench sweep; model bench lock_time_us.
     - fixed: model/logic.py is deleted; the logic bench's sweep of the RTL against the plant model (fits at the calibrated tail codes) reads a worst lock time of 3.529 us (slow); the row's own figure waits for the model bench's parameter file (lock_time)
   * - L7
     - HBT Vce reached 1.578 V (core) and 1.668 V (injection pair) at fast
       with a fixed tail.
     - reliability
     - Amplitude calibration of a shared tail DAC (V5).
     - Oscillator bench vce_max_v at every corner and at the crossings.
     - met at the corners: largest Vce on the tank 1.32, 1.37 and 1.34 V at tt, slow and fast with the calibrated code (osc bench design run, schematic; row vce_tank); 1.23 to 1.36 V at the two crossings run
   * - L8
     - LV oxides saw more than 1.32 V in qdiv, pulsegen, bias, osc_core and
       the bank pull-ups.
     - reliability
     - HV devices or a mid-level bias where 1.5 V appears; pulse width
       re-trimmed.
     - Oscillator bench lv_max_v; terminal extremes printed by each bench.
     - partly: pulsegen's trims, converter and shifts, the bias enable and the bank pull-ups are HV devices; cml2cmos and div8buf on the tank's loads still reach 1.46 to 1.57 V (lv_oxide_osc), and the counter chain up to 1.67 V at fast (counter_overstress)
   * - L9
     - The oscillator bench judged a tank with stand-in loads that ran 46 to
       57 MHz below the loop's.
     - misses a row
     - One set of tank lines (benches/lib/tank_loads.spice) with the real
       pulsegen held quiet, for the osc bench and the loop's fits; codes
       labelled simulated; the fine step keeps its sign.
     - Oscillator bench and loop fits.
     - fixed: benches/lib/tank_loads.spice serves the osc bench and the loop's fits; fit codes are labelled simulated; the fine step is printed signed
   * - L10
     - Power 62.8 mW against 50 (div8 parked on, bias units at 118 uA,
       lanebuf over budget).
     - misses a row
     - div8 biased from cnt_clr to the read-out only, tails sized for their
       real Vds, every block's current printed.
     - Transistor run power_mw and its current table.
     - met at tt: the transistor run in the loop bench reads 47.16 mW at tt at the calibrated tail code 1 (schematic; pulsegen 4.75 mA, injpair 1.83, tank 4.03, qdiv 5.18, lanebuf 3.81 each, elflop 3.20, div8buf 1.45, div8 1.93 mA while disabled against none budgeted: the divider revision does not cut it, 2.0 mA at tt; build/wip/design/loop2_tt)
   * - L11
     - Lane duty was measured single-ended and no duty_pct was printed.
     - misreports a row
     - Duty at the differential crossing, printed as d and 100 - d.
     - Lane bench under signoff.
     - pending (lane_duty, lane_duty_corners): the output path is the next part of the work
   * - L12
     - The qdiv, elflop and div8 benches could not fail on function.
     - check cannot fail
     - Judge the division ratio, run the range ends at slow and fast from the
       real tank, find the self-oscillation frequency.
     - qdiv bench under signoff; the chained counter run judges div8's ratio.
     - partly: the counter chain judges each divider stage's ratio; the qdiv bench is not yet under signoff (quad_error)
   * - L13
     - The 20-seed figures came from uncommitted decks.
     - unverifiable row
     - qdiv and lane benches under signoff with samples = 20.
     - signoff run.
     - pending (quad_error, lane_duty): the output path is the next part of the work
   * - L14
     - The reference spur is set by the pulses' harmonics 15 and 17, about
       20 log(1.2 f_L/f_ref): -31 dBc in strong injection.
     - misses a row
     - Strong injection in acquire, weak in locked mode (a register-selected
       fraction of injpair's tail); 6-bit coarse bank, fine step at most
       0.9 MHz; locked-mode dead band wider than one code's phase move.
     - Injection bench spur_dbc at every corner, tracked code and one step
       either side.
     - partly measured: two strengths from injpair's tail (weak_sel reset 1, 1/6 of strong), 6-bit coarse bank, fine step under 0.9 MHz at every corner; spur runs at tt (schematic, benches/inj/run.py, outside CI): -45.94 dBc at the tracked code on the cells before 96b77fe, -46.47 dBc one fine step above it on the revised cells; one step below, slow and fast not measured (ref_spur)

4. Review of the revision
=========================

Two further reviewers read the revision carrying L1 to L14, by reading and
hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - V1
     - The reversal rule read locked on a loop hunting across three codes
       with a 1.5-code dead band.
     - misses a row
     - A reversal counts only between adjacent codes with no dead cycle
       between them; on re-entry the extra half width is stepped a code at a
       time while the decisions stay dead.
     - function_tb and logic bench: a band drifting half a code in locked
       mode.
     - met: function_tb's drift and hunt cases, and the logic bench's drifting band at tt, slow and fast (failures 0)
   * - V2
     - Switching div8's tails on drew 0.35 pC from nbias, leaving every tail
       about 30 % low when the window opened.
     - blocks lock
     - A series switch between div8's tails and their emitters; the tail
       gates stay on nbias.
     - Chained counter run: the first window after enable.
     - fixed: the first window after enable read exact at tt and fast; nbias dips 0.39 mV (benches/counter design runs, schematic)
   * - V3
     - Fine bits at Wf = 64 pushed the turn-on detuning past f_L after one
       wrong decision.
     - blocks lock
     - Every fine bit at Wf = 128, ending at the bin centre, compare ">=".
     - Logic bench sweep prints the worst turn-on detuning.
     - met on the plant model: every sweep point locks with count errors -1, 0 and +1 (logic bench failures 0); the worst turn-on detuning is 14.53 MHz at fast, where the plant's strong f_L is 19.0 MHz, and 14.11 MHz at slow against 13.2 MHz, where acquire walks the code in before the pulses hold; the plant's f_L are the loop fits of commit 2d08a0a, before pulsegen and injpair were revised (plant_params_stale)
   * - V4
     - The worst lock time held a second fine search.
     - misses a row
     - No second fine search; a 3-bit re-centre from the code that the band
       pick's counts predict, only outside [16, 112].
     - Logic bench worst lock time over the sweep.
     - met on the plant model: the coarse search ends with a 4-bit long-window search over 16 codes, so no sweep point needs the re-centre; the re-centre window itself is unchanged (logic bench failures 0)
   * - V5
     - A fixed tail cannot hold Vce under 1.5 V at fast and 0.3 V of swing
       at slow.
     - reliability
     - Amplitude calibration in start: ampdet and a tail DAC shared by
       osc_core and injpair, 0.40 to 0.45 V a side.
     - Oscillator bench at the corners and crossings with the calibrated
       code; logic bench amplitude case.
     - met at the corners: the calibration picks codes 1, 6 and 0 and holds 0.420, 0.427 and 0.415 V a side at tt, slow and fast (osc bench in the sign-off run of 33c8b06, row swing_calibrated); missed at the ss -40 C crossing, 0.366 V at the top code (swing_crossing); the swing at the band that holds 12.8 GHz reads 0.38 to 0.47 V, because the swing grows with frequency
   * - W1
     - The spur budget added its two lines in power; they add in amplitude.
     - costs margin
     - Amplitude sum budgeted; the weak strength set from the measured weak
       spur at each corner.
     - Injection bench spur_dbc.
     - partly measured: the tank's two sidebands at tt read -45.94 and -50.29 dBc at the tracked code (cells before 96b77fe), the worse side is judged; slow and fast not measured (ref_spur)
   * - W2
     - A fixed weak fraction could not meet both ends at the plan's f_L
       spread.
     - blocks a row
     - Fine step at most 0.9 MHz; shared tail DAC; weak fraction a register
       field whose default meets the row at every corner.
     - Injection bench spur_dbc at every corner; osc bench fine step.
     - partly: weak_sel register field, reset 1; fine step 0.71 to 0.85 MHz at the corners (sign-off run of 33c8b06); the default meets -40 dBc at tt on the side measured, not yet at slow and fast or one step below (ref_spur)
   * - W3
     - A dead band set in ps had little room in weak mode.
     - blocks a row
     - Locked-mode dead band half-width 2.5 to 8 ps at every corner, centred
       on the injection null.
     - Injection bench weak-mode turn phases.
     - partly: the pulse generator's weak-mode dead band reads 5.08, 6.47 and 5.57 ps half-width at tt, slow and fast at its outputs after its power revision (benches/inj/pulsegen.cir); on the tank (make plant run of f90c7be) elflop's weak band is 2.15 / 4.28 / 2.63 ps half-width at tt / slow / fast, centred -1.04 / -0.86 / +0.53 ps from the weak null (P8)
   * - W4
     - Lock time grew to 4.3 to 4.8 us worst with the extra coarse bit, the
       finer step and the weak settling.
     - misses a row
     - Top three coarse bits at Wc = 16, acquire two codes a step, weak at
       the first reversal, lock detection during weak settling.
     - Logic bench worst lock time over the sweep at every corner.
     - met on the plant model: worst lock time 3.141, 3.308 and 3.153 us at tt, slow and fast over the logic bench's sweeps (1.21 times under the 4 us limit); the row's figure from the model bench is not yet printed (lock_time)

5. Review of the loop before sign-off at its corners
====================================================

Three reviewers read the landed loop (cells, benches, rows and pending list,
logic, logic bench and model) and made short runs to show a case; one more
read the plan as revised for their findings and found P13 to P17. The table
gives each finding, its fix, the test or run that covers it and its state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - P1
     - model_agreement compared two transistor decks of the same step: the
       model took its f_L from the step's own settling constant and turned
       it back into the same constant, so the row could not fail.
     - a row that cannot fail
     - The model's injection from a measurement that is not the step: the
       injected current's component at f0 with the tank's swing and
       capacitance (Adler, f_L = I_inj,f0 / (4 pi C V), per side).
     - benches/loop/adler.py on an ideal tank (tests/test_loop_adler.py); the
       loop bench's model_error_pct at every corner; a test in which the row
       fails with f_L off by 25 %.
     - fixed: adler.py reads injpair's current at f0 a reference period at a time over a span of phase and fits a part locked to the reference, the pair's admittance while it conducts and its 2 f0 mixing; f_L and the lock phase come from the locked part (strong 17.825 / 11.357 / 18.179 MHz at tt / slow / fast in the make plant run of 513099a, schematic); model_agreement 1.94 / 0.26 / 11.29 % in the CI run of 9ffa979 (the single-window reading had given 42.71 % at slow; doc/failures/model-agreement-slow.md)
   * - P2
     - The settling run took the strong injection for weak and the dead band
       from the pulse width, so a slip in weak lock could not show.
     - a row that cannot fail
     - The settling run takes the measured weak f_L and the turn phases
       measured on transistors in each strength.
     - Loop bench settling run at every corner.
     - fixed: make plant's inj mode runs elflop's turn runs in both strengths beside Adler's runs and the step run, the characterisation holds each strength's turns against its own null, and the settling run takes them with adler.py's weak f_L (benches/loop/run.py, tests/test_turns.py); the turns and nulls are both referred to the reference edge, and the logic bench's and the model bench's plant take each strength's f_L, free-running frequency, null and turns too; on the make plant run of f90c7be the settling run locks at tt, slow and fast (residual 0.628 / 0.059 / 0.027 MHz, design runs, signoff sim), while the logic bench and lock time miss at tt (logic_bench, lock_time)
   * - P3
     - The spur was measured at the free-running code nearest 12.8 GHz, not
       at the code locked mode holds, on one side at tt only.
     - misreports a row
     - The held codes found by the locked-mode rule from the bench's own
       runs; each side started at its predicted weak lock phase; every
       corner in CI.
     - Injection bench spur_dbc at tt, slow and fast.
     - partly: the spur chain finds the held codes (56 to 58 at tt) and starts each side on its predicted weak lock phase; its one design run at tt refused both sides as still moving; it takes about 70 minutes a corner and runs outside CI (ref_spur)
   * - P4
     - Lane duty was judged single-ended, and the quadrature and lane rows
       were said to need a bench that the loop's decks already held.
     - misreports a row
     - qdiv and lane benches under signoff on the corner's real tank with
       the core's loads; duty at each pair's differential crossing as d and
       100 - d; 20 mismatch samples at tt.
     - qdiv and lane benches, every corner and 20 samples.
     - fixed: qdiv and lane benches in CI; lane duty 49.998 to 50.002 % at the corners and 49.259 to 50.741 % over 20 samples, quadrature 0.245 / 0.334 / 0.044 deg at the corners (design runs, schematic); one sample of 20 reads 1.589 deg (quad_error)
   * - P5
     - vce_tank left out the top band, where the swing is largest.
     - misreports a row
     - The row's maximum over every band run, the top band included.
     - Oscillator bench vce_max_v at every corner.
     - fixed: Vce over every run of the osc bench, the top band included, 1.416 / 1.490 / 1.417 V at tt / slow / fast in the CI run of 9ffa979 (slow at amp code 6 since ampdet's trip moved, 10 mV under the limit)
   * - P6
     - The counter missed at slow and at three crossings: div8's first
       clock pair was driven far below the swing it needs.
     - blocks calibration
     - The divider revision committed as the cells (clock driver inside
       div8, level-shifted clocks, pass and park pair in div8buf); a
       20-sample mismatch run of the first stage.
     - Chained counter decks in the model bench at every corner; the first
       stage's mismatch run.
     - fixed in CI: the model bench's counter decks (r0 and r4 at every corner, the 14.0 GHz top window at slow) read count_error 0 / 1 / 1 in the CI run of 9ffa979 with div8buf of 93c6bd9 (within the row); the first stage divides on all 20 mismatch samples at tt and slow (doc/counter_runs.md, earlier div8buf); 103 LV devices still over 1.32 V at fast in the stress deck of the earlier cells (counter_overstress)
   * - P7
     - Opening div8buf's gate moved the tank 1.6 to 2.1 fine steps, past the
       turn-on budget at slow.
     - blocks lock at slow
     - div8buf's pass and park pair on the same bases; the remaining shift
       counted in the turn-on budget.
     - Oscillator bench load_shift_steps at every corner.
     - fixed: the shift was div8buf's pass pair putting Miller-multiplied Cbc on one side of the input stage's output (a_n), which moved Q1's Miller load on tp; a 3.6 fF MIM neutralizer from a_n to o_n, the pass switch 16 um and the gate stage 6 units into 530 ohm give 0.150 / 0.283 / 0.061 fine steps at tt / slow / fast (osc bench, CI run of 9ffa979; doc/failures/load-shift-third-look.md)
   * - P8
     - The early/late zero sat 4 to 12 ps off the injection null over the
       corners, and the weak band's centre 7.5 ps off the weak null at tt.
     - costs margin
     - Strobe gates as replicas of the pulse's NOR stage, symmetric weak
       widening, identical injpair slices that all conduct.
     - elflop bench and the turn-phase runs in each strength.
     - partly: elflop's clock level shift passes its edge whole (MIM 5 to 12 um) and pulsegen's strong-only trims set each strength's place; the make plant run of f90c7be puts the strong centre -1.52 / -0.26 / +0.74 ps and the weak -1.04 / -0.86 / +0.53 ps from their nulls at tt / slow / fast (schematic), no strong dead band (the turns cross at tt and fast); the latch's sampling delay still moves about 2.3 ps from tt to fast; strobe replicas of the NOR tried in a short deck, not taken (doc/failures/strobes-off-null-over-corners.md; inj_turn_phases, pulsegen_strobe_centre)
   * - P9
     - The power row was taken in strong injection without the logic and
       the monitor; div8 drew 1.93 mA disabled and each lanebuf 3.81 mA.
     - misreports a row
     - The row in weak locked mode with the logic's power and the monitor's
       idle current counted; div8's taps and pull-downs off with div_en;
       lanebuf sized for 6.4 GHz into its load.
     - Loop bench power_mw at tt with the per-block table.
     - partly: power in weak locked mode 43.19 mW at tt with the logic's estimate and the monitor's budget (0.15 mW) counted (loop bench, CI run of 9ffa979, schematic); lanebuf 2.62 mA; div8buf 1.087 mA shut at tt with the revised gate stage (over its 1.0 mA budget, div8buf_current); div8 still draws 1.97 mA off, since turning its taps off needs cml2cmos's ports changed
   * - P10
     - The lock-time sweep covered one band either side of 12.8 GHz; over
       the reference range the RTL locked in 3.892 us at slow.
     - misses the margin
     - Targets over 12.48 to 13.12 GHz at every corner; turn-on detuning
       under 0.8 of the strong f_L.
     - Logic bench sweep and the model bench's lock_time_us at tt, slow and
       fast.
     - fixed: lock_time_us 3.108 / 2.977 / 3.068 us in the CI run of 9ffa979 (model bench on the committed characterisation, RTL in cocotb, 12.48 to 13.12 GHz, count errors -1, 0, +1); the plant model's dead band is still derived from the pulse width (P2)
   * - P11
     - The logic had no monitor control and no frequency read in service.
     - blocks a row
     - mon_ctl with its registers and a one-window count on request.
     - Monitor bench (monitor_flags).
     - open: mon_ctl and the monitor are not built (monitor)
   * - P12
     - The jitter figure was Leeson on assumed values.
     - misreports a figure
     - The oscillator from its ISF and .noise at the cycle's bias points,
       the other blocks from their own .noise, the weak f_L measured.
     - Model bench jitter_ps at tt.
     - fixed in CI: jitter_ps 0.225 ps at tt in the CI run of 9ffa979 (model bench: ISF of 24 charge kicks and .noise at the cycle's bias points at the characterisation's lock point, the slow sources' flicker by their pushing, pulsegen, qdiv and lanebuf from their own .noise; an estimate from device noise); not counted: the locked-mode tracking wander, the bank control lines and the supplies; params_*.json still carry the planned noise sections, which the model's unit tests read and the bench's figure does not
   * - P13
     - Weak slices at a third of the current density and the off slices'
       C_bc feed-through keep a weak-only null shift.
     - costs margin
     - Every slice conducts in both strengths, dummy pairs take the unused
       current, neutralising devices.
     - Turn-phase runs in each strength, the gap between the nulls printed.
     - partly: injpair is two slices that conduct in both strengths, the weak slice's current in a dummy pair whose collectors sit on tn (so the tank's idle load is the same), with cross-connected neutralisers; the make plant run of f90c7be reads the weak null 4.15 / 2.58 / 2.93 ps before the strong against the reference edge and the weak step +0.146 / +0.714 / -0.161 MHz at tt / slow / fast (adler.py, schematic); the turns lie within 1.6 ps of their nulls (P8)
   * - P14
     - A fixed weak fraction cannot hold f_L,w over the corners.
     - misses the spur margin
     - A table from the amplitude calibration's code to the weak setting,
       with register fields and defaults.
     - Injection bench f_L,w at each corner (Adler).
     - fixed at the corners: the weak table (register 0x07, reset 0x05AF) with injpair's weak ladder of D = 8, 9, 11, 12 units; the make plant run of f90c7be reads f_L,w 2.897 / 2.819 / 2.878 MHz at tt / slow / fast (amp codes 1 / 6 / 0, weak_sel 3 / 0 / 3; adler.py, schematic)
   * - P15
     - The spur bench's tracked code was the optimistic one.
     - misreports a row
     - Each side one step outward from the outermost held code; a side past
       f_L,w fails; the weak half-width capped.
     - Injection bench spur sides at every corner.
     - partly: each side one step outward from the outermost held code, a side past f_L,w fails, a moving window is refused (benches/inj/spurplan.py with its tests); the half-width cap is not applied, since elflop is not revised
   * - P16
     - model_agreement's run was too short for the weak f_L and its closed
       form dropped cos theta0.
     - a row that cannot judge
     - A strong step run of at least 3 tau; the model's own recursion at the
       measured lock point with slope g cos theta0.
     - Loop bench model_error_pct at every corner.
     - fixed at every corner: a 40-cycle step run and the model's recursion with slope g cos theta0 at the locked part's f_L and lock phase: 1.94 / 0.26 / 11.29 % in the CI run of 9ffa979
   * - P17
     - The turn-on budget left out a count error of one, 6.25 MHz at slow.
     - misses the margin
     - The last fine count at 2 Wf (a count off by one is 3.1 MHz).
     - Logic bench sweep: worst turn-on detuning against 0.8 of the strong
       f_L.
     - fixed on the plant model: one count over 2 Wf sets the code; worst turn-on detuning 7.12 MHz at slow against 0.8 of its strong f_L, 7.68 MHz (logic bench, RTL of 14ff42c)

   * - H1
     - Weak injection could not hold the code strong acquisition left: the pair's idle capacitance followed its tail.
     - blocks lock
     - injpair slices, dummy pair on tn.
     - handover_hold
     - partly: step under 0.75 MHz, strobes near nulls; slow misses (P8)