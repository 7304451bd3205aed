#!/usr/bin/env python3
# =============================================================================
# handover.py                    strong-to-weak hand-over on transistors
# =============================================================================
#
# The logic acquires with strong injection and hands over to weak tracking
# by raising inj_weak at the code where strong acquisition stopped: where
# the strong lock phase sits at elflop's strong turn. Weak injection must
# hold the tank at that code. The tank's free frequency is not the same in
# both strengths (injpair's idle capacitance follows its tail), so this
# deck asks the circuit: adler.cir (the tank at fixed codes with every chip
# load, pulsegen, injpair, the reference through kit inverters), strong
# injection from a reference placed so that the first pulse lands on the
# predicted strong lock phase, then inj_weak rises and the tank's phase is
# judged against the reference.
#
# Phases. e_k is the tank's rising crossing after pulse centre k (adler.py,
# loopmeas.phase_errors; a later crossing is a lagging tank). The tank's
# phase advance is theta = -2 pi f0 e, rad. Adler's relation, in Hz:
#
#   d(theta)/dt / 2 pi = Delta - f_L sin(theta - theta_null)
#
# Delta the tank's free-running frequency less 16 f_ref (positive: the
# tank runs fast, so its phase runs early), f_L the strength's lock range,
# theta_null the phase advance at the strength's injection null, where a pulse
# pushes no phase. Locked, sin(theta - theta_null) = Delta / f_L: a tank that
# runs fast leads its null, one that runs slow lags it.
#
# The code. The characterisation's strong turns lie `offset` after the
# strong null (tank crossing after the null, s: positive a lagging tank).
# Strong acquisition stops with the tank's phase there, so the strong
# detuning at the hand-over code is
#
#   Delta_s = -f_L,s sin(2 pi f0 offset)
#
# (a late turn: a tank slower than 16 f_ref), and the code is the fine code
# whose tank-curve frequency lies nearest 16 f_ref + Delta_s. The run
# itself checks it: the strong part must hold (drift a period under
# STRONG_DRIFT) at the predicted phase (within STRONG_PHASE), else the run
# is refused.
#
# The figure. Over the periods after the hand-over (the first WEAK_SKIP
# left out: the weak tail settles), each pair of pulses gives
#
#   Delta_w,k = (theta_k+1 - theta_k) / (2 pi T_k) + f_L,w sin(theta_mid - theta_null,w)
#
# with f_L,w and the weak null from the characterisation (adler.py's weak
# f_lock; its weak "null", the tank crossing after the weak pulse centre at
# the weak null); Delta_w is their mean. handover_ratio = |Delta_w| / f_L,w:
# under 1 weak injection holds the code; over 1 the tank slips. Printed
# beside it: the drift a period after the hand-over and whether the phase
# leaves a quarter period of where it was at the hand-over (slip).
#
# Entry points:
#   handover_code(curve, strong, offset)  hand-over code and its detuning
#   weak_detuning(centres, errors, f_lock, null)  Delta_w and its terms
#   judge(record, vdig, plan)             strong check and weak figure of a run
#   measure(setup, plan)                  probe run, then the hand-over run
#   plan_from(setup, folder)              the plan from the corner's characterisation
#
#   python3 benches/loop/handover.py [--replay]   one corner's runs (signoff's
#                                        corner); --replay reads them again

import json
import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import adler                                     # noqa: E402
import loopmeas                                  # noqa: E402
from spice import SimulationError                # noqa: E402

F0     = adler.F0
T_OSC  = adler.T_OSC
T_REF  = adler.T_REF
FINE_UNITS = 128

# ---- settings -----------------------------------------------------------------

STRONG_PERIODS = 32          # strong pulses before inj_weak rises (per-pulse gain
                             # 0.14 at tt's 17.8 MHz, 0.09 at slow's 11.4: after 12
                             # the slow strong part still drifted 2.3 to 3.1 MHz,
                             # build/wip/handover_deck/slow, slow_c88; after 20,
                             # +1.134 MHz on the strobe revision's characterisation,
                             # build/wip/design/verify/inj_slow)
STRONG_JUDGED  = 4           # last strong pulses: drift and lock phase judged
STRONG_DRIFT   = 1.0e6       # Hz, the strong part's drift at most (0.08 ps a period)
STRONG_PHASE   = 3.0e-12     # s, its lock phase from the predicted one at most
WEAK_PERIODS   = 30          # pulses from the hand-over on (37.5 ns)
WEAK_SKIP      = 3           # of them not judged: inj_weak's buffer and the weak
                             # tail settle
MIN_PAIRS      = 8           # pairs of pulses the figure needs at least
MAX_STEP       = T_OSC / 4   # a period's phase move at most (unwrap unambiguous)
SLIP           = T_OSC / 4   # the phase leaving this from the hand-over: a slip


# ---- the code ------------------------------------------------------------------

def strong_detuning(f_lock, offset, f0=F0):
    """Delta_s (Hz) of a tank locked `offset` (s, crossing after the null;
    positive a lagging tank) from the strong null: -f_L sin(2 pi f0 offset)."""
    if not (f_lock > 0 and math.isfinite(f_lock) and math.isfinite(offset)):
        raise ValueError("f_L must be positive and the offset finite")
    if abs(offset) >= 0.25 / f0:
        raise ValueError("offset beyond a quarter period: no lock point")
    return -f_lock * math.sin(2 * math.pi * f0 * offset)


def handover_code(curve, f_lock, offset, f0=F0, units=FINE_UNITS):
    """Fine code whose tank-curve frequency lies nearest f0 + Delta_s;
    returns (code, Delta_s, the code's frequency)."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (3,) or not np.all(np.isfinite(curve)):
        raise ValueError("tank curve must be three finite coefficients")
    detuning = strong_detuning(f_lock, offset, f0)
    codes = np.arange(units + 1)
    freqs = np.polyval(curve, codes)
    target = f0 + detuning
    if not min(freqs) <= target <= max(freqs):
        raise ValueError(f"{target / 1e9:.4f} GHz outside the tank curve's "
                         f"{min(freqs) / 1e9:.4f} to {max(freqs) / 1e9:.4f} GHz")
    code = int(codes[np.argmin(np.abs(freqs - target))])
    return code, detuning, float(freqs[code])


# ---- the figure ---------------------------------------------------------------------

def unwrapped(errors, period=T_OSC):
    """Crossing errors made continuous (each within a period about zero as
    phase_errors gives them); refuses a move of MAX_STEP or more a period."""
    errors = np.asarray(errors, dtype=float)
    out = np.unwrap(errors * 2 * math.pi / period) * period / (2 * math.pi)
    if np.any(np.abs(np.diff(out)) >= MAX_STEP):
        raise ValueError("the phase moves a quarter period or more in one period: "
                         "the record cannot be followed")
    return out


def weak_detuning(centres, errors, f_lock, null, f0=F0, t_ref=T_REF):
    """Delta_w (Hz) from Adler's relation over a record of pulse centres
    and crossing errors (tank crossing after each centre, s, wrapped or
    not), the weak f_L (Hz) and the weak null (tank crossing after the
    pulse centre at the null, s). Returns the mean and each pair's terms."""
    centres = np.asarray(centres, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if centres.ndim != 1 or centres.shape != errors.shape:
        raise ValueError("centres and errors must be matching series")
    if centres.size < MIN_PAIRS + 1:
        raise ValueError(f"{centres.size} pulses, fewer than {MIN_PAIRS + 1}")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(errors))):
        raise ValueError("a centre or error is not finite")
    if not (f_lock > 0 and math.isfinite(f_lock) and math.isfinite(null)):
        raise ValueError("f_L must be positive and the null finite")
    spacing = np.diff(centres)
    if np.any(np.abs(spacing - t_ref) > 0.05 * t_ref):
        raise ValueError("pulse centres not a reference period apart")
    errors = unwrapped(errors, 1 / f0)
    theta = -2 * math.pi * f0 * errors
    theta_null = -2 * math.pi * f0 * null
    rate = np.diff(theta) / (2 * math.pi * spacing)
    middle = 0.5 * (theta[1:] + theta[:-1])
    pull = f_lock * np.sin(middle - theta_null)
    terms = rate + pull
    advance = theta - theta[0]
    return {"detuning": float(np.mean(terms)), "spread": float(np.std(terms)),
            "rate": float(np.mean(rate)), "pull": float(np.mean(pull)),
            "ratio": float(abs(np.mean(terms)) / f_lock),
            "drift_ps": float(np.mean(np.diff(errors)) * 1e12),
            "moved": float(np.max(np.abs(advance)) / (2 * math.pi * f0)),
            "pairs": int(rate.size)}


def slipped(errors, period=T_OSC, limit=SLIP):
    """The phase (unwrapped) leaves `limit` of its first value."""
    errors = unwrapped(errors, period)
    return bool(np.max(np.abs(errors - errors[0])) > limit)


def strong_hold(centres, errors, f0=F0):
    """Drift (Hz of the tank's phase advance, a line through the errors) and mean
    crossing error of the last strong pulses."""
    centres = np.asarray(centres, dtype=float)
    errors = unwrapped(errors, 1 / f0)
    if centres.size < 3 or centres.shape != errors.shape:
        raise ValueError("fewer than three strong pulses")
    slope = float(np.polyfit(centres, errors, 1)[0])
    return {"drift": -f0 * slope, "error": float(np.mean(errors))}


# ---- the run ------------------------------------------------------------------------

def judge(record, vdig, plan):
    """Strong check and weak figure of a hand-over run's record."""
    time = record["time"]
    centres = adler.pulse_centres(time, record["pulse"])
    expected = STRONG_PERIODS + WEAK_PERIODS
    if centres.size < expected:
        raise SimulationError(f"{centres.size} pulses, {expected} expected")
    centres = centres[:expected]
    weak = np.interp(centres, time, record["weak"]) > vdig / 2
    if np.any(weak[:STRONG_PERIODS]) or not np.all(weak[STRONG_PERIODS:]):
        raise SimulationError(f"inj_weak high at pulses {np.nonzero(weak)[0].tolist()}, "
                              f"expected from pulse {STRONG_PERIODS} on")
    tank = loopmeas.rising_crossings(time, record["tp"] - record["tn"])
    errors = unwrapped(loopmeas.phase_errors(tank, centres, T_OSC))
    strong_at = slice(STRONG_PERIODS - STRONG_JUDGED, STRONG_PERIODS)
    counts = loopmeas.cycles_per_interval(
        tank, np.append(centres[:STRONG_PERIODS], centres[STRONG_PERIODS])
        + float(np.mean(errors[strong_at])) + T_OSC / 2)
    hold = strong_hold(centres[strong_at], errors[strong_at])
    predicted = plan["strong_null"] + plan["offset"]
    apart = hold["error"] - predicted
    out = {"errors": errors.tolist(), "centres": centres.tolist(),
           "strong_counts": [int(c) for c in counts], "strong_drift": hold["drift"],
           "strong_error": hold["error"], "strong_predicted": predicted,
           "strong_apart": apart}
    refusals = []
    if np.any(counts != adler.MULTIPLY):
        refusals.append(f"strong part counts {sorted(set(counts.tolist()))} tank cycles "
                        "a period, not 16")
    if abs(hold["drift"]) > STRONG_DRIFT:
        refusals.append(f"strong part drifts {hold['drift'] / 1e6:+.3f} MHz over its last "
                        f"{STRONG_JUDGED} pulses, over {STRONG_DRIFT / 1e6:.1f}")
    if abs(apart) > STRONG_PHASE:
        refusals.append(f"strong part locked {hold['error'] * 1e12:.2f} ps after the pulse "
                        f"centre, {apart * 1e12:+.2f} ps from the predicted "
                        f"{predicted * 1e12:.2f} ps, over {STRONG_PHASE * 1e12:.1f}")
    out["refused"] = "; ".join(refusals)
    after = slice(STRONG_PERIODS + WEAK_SKIP, expected)
    out.update(weak_detuning(centres[after], errors[after], plan["weak_f_lock"],
                             plan["weak_null"]))
    out["slip"] = slipped(errors[STRONG_PERIODS - 1:])
    return out


def plan_from(setup, folder=None):
    """Codes, strengths and nulls from the corner's characterisation, read
    through run.py's reader (refused on other cells or supplies)."""
    import run
    folder = folder or run.PLANT
    coarse, curve, _, _, amp, strengths = run.read_characterisation(setup, folder, turns=True)
    path = folder / setup.corner / "characterisation.json"
    data = json.loads(path.read_text())
    turns = strengths["turns"]
    if "refused" in turns["strong"]:
        raise SimulationError(f"{path}: strong turns refused ({turns['strong']['refused']})")
    try:
        # the nulls as the tank crossing after the pulse centre, the frame
        # this deck reads its crossings in (adler.py's "null" of each
        # strength; the turns section gives them after the reference edge)
        weak_null = float(data["adler"]["weak"]["null"])
        strong_null = float(data["adler"]["strong"]["null"])
        wsel = int(data["adler"]["weak_sel"])
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path}: no weak null or weak_sel ({error})") from error
    for label, null in (("weak", weak_null), ("strong", strong_null)):
        if not math.isfinite(null) or abs(null) > T_OSC / 2:
            raise SimulationError(f"{path}: {label} null {null} not within half a period")
    if wsel != adler.weak_sel(amp):
        raise SimulationError(f"{path}: adler's weak f_L at weak_sel {wsel}, the logic's "
                              f"table gives {adler.weak_sel(amp)} for amp code {amp}")
    offset = turns["strong"]["offset"]
    code, detuning, f_code = handover_code(curve, strengths["strong"]["f_lock"], offset)
    return {"path": str(path), "coarse": coarse, "code": code, "amp": amp, "wsel": wsel,
            "curve": [float(c) for c in curve], "f_code": f_code,
            "strong_f_lock": strengths["strong"]["f_lock"], "offset": offset,
            "strong_detuning": detuning, "strong_null": strong_null,
            "weak_f_lock": strengths["weak"]["f_lock"], "weak_null": weak_null}


def print_plan(plan):
    print(f"* hand-over code: fine {plan['code']} at coarse {plan['coarse']} (amp code "
          f"{plan['amp']}, weak_sel {plan['wsel']}; {plan['path']}): the strong turns' "
          f"offset {plan['offset'] * 1e12:+.2f} ps after the strong null (a lagging tank) "
          f"with strong f_L {plan['strong_f_lock'] / 1e6:.3f} MHz puts strong acquisition's "
          f"stop where the tank's strong free-running frequency is 16 f_ref "
          f"{plan['strong_detuning'] / 1e6:+.3f} MHz; the tank curve gives "
          f"{plan['f_code'] / 1e9:.5f} GHz there ({(plan['f_code'] - F0) / 1e6:+.3f} MHz); "
          f"predicted strong lock {(plan['strong_null'] + plan['offset']) * 1e12:.2f} ps "
          f"after the pulse centre", flush=True)


def measure(setup, plan, minutes=30):
    """Probe run (strong, two pulses) at the hand-over code, then the
    hand-over run: the first pulse on the predicted strong lock phase,
    STRONG_PERIODS strong, inj_weak, WEAK_PERIODS weak."""
    args = (setup.vdig, plan["coarse"], plan["code"], plan["amp"], plan["wsel"])
    suffix = f"c{plan['coarse']:02d}_f{plan['code']:03d}_a{plan['amp']}_w{plan['wsel']}"
    name = "handover_probe_" + suffix
    probe = adler.run_params(*args, adler.PROBE_START, adler.PROBE_CYCLES)
    done = setup.run_decks([(name, "adler.cir", probe)], minutes=10)
    folder, values = done[name]
    cpu = values.get("cpu_s", math.nan)
    record = adler.read_record(folder)
    centres = adler.pulse_centres(record["time"], record["pulse"])
    if centres.size < adler.PROBE_CYCLES:
        raise SimulationError(f"{name}: {centres.size} pulses, {adler.PROBE_CYCLES} expected")
    tank = loopmeas.rising_crossings(record["time"], record["tp"] - record["tn"])
    first = float(loopmeas.phase_errors(tank, centres[:1], T_OSC)[0])
    # start_after's degrees: the first pulse this far after the crest (a
    # quarter period before the crossing), the crossing then at the prediction
    predicted = plan["strong_null"] + plan["offset"]
    degrees = (T_OSC / 4 - predicted) * 360 / T_OSC
    start = adler.start_after(first, degrees)
    name = "handover_" + suffix
    params = adler.run_params(*args, start, STRONG_PERIODS + WEAK_PERIODS,
                              weak_from=STRONG_PERIODS)
    folder, values = setup.run_decks([(name, "adler.cir", params)], minutes=minutes)[name]
    try:
        out = judge(adler.read_record(folder), setup.vdig, plan)
    except (ValueError, loopmeas.MeasureError) as error:
        raise SimulationError(f"{name}: {error}") from error
    out.update({"run": str(folder), "cpu_s": values.get("cpu_s", math.nan),
                "probe_cpu_s": cpu, "start": start})
    return out


def report(plan, out):
    errors = np.asarray(out["errors"])
    print(f"* hand-over strong part: crossing {out['strong_error'] * 1e12:.2f} ps after the "
          f"pulse centre over its last {STRONG_JUDGED} pulses (predicted "
          f"{out['strong_predicted'] * 1e12:.2f}, {out['strong_apart'] * 1e12:+.2f} ps apart), "
          f"drift {out['strong_drift'] / 1e6:+.3f} MHz, tank cycles a period "
          f"{sorted(set(out['strong_counts']))}"
          + (f"; REFUSED: {out['refused']}" if out["refused"] else ""), flush=True)
    print(f"* hand-over weak part (pulses {STRONG_PERIODS + WEAK_SKIP} to "
          f"{STRONG_PERIODS + WEAK_PERIODS - 1}): Delta_w {out['detuning'] / 1e6:+.3f} MHz "
          f"(spread {out['spread'] / 1e6:.3f}; drift {out['rate'] / 1e6:+.3f} MHz of phase advance, "
          f"{out['drift_ps']:+.3f} ps a period of crossing; pull {out['pull'] / 1e6:+.3f} MHz), "
          f"f_L,w {plan['weak_f_lock'] / 1e6:.3f} MHz, ratio {out['ratio']:.3f}; the phase "
          f"{'SLIPS, leaving' if out['slip'] else 'does not leave'} a quarter period "
          f"({T_OSC / 4 * 1e12:.2f} ps) of the last strong pulse's within the run (crossing "
          f"{errors[STRONG_PERIODS - 1] * 1e12:.2f} ps at the last strong pulse, "
          f"{errors[-1] * 1e12:.2f} ps at the last); Delta_w less the predicted Delta_s "
          f"{(out['detuning'] - plan['strong_detuning']) / 1e6:+.3f} MHz; "
          f"{out['cpu_s']:.0f} s CPU (probe {out['probe_cpu_s']:.0f}); {out['run']} "
          f"(schematic)", flush=True)


def bench(setup):
    """The inj bench's hand-over run and its figures; out["refused"] holds
    the reasons a run's strong part is refused (then its figure must not
    be printed). A failed simulation raises."""
    plan = plan_from(setup)
    print_plan(plan)
    out = measure(setup, plan)
    report(plan, out)
    return out


class Setup(adler.Setup):
    BENCH  = "handover"
    WRITER = "benches/loop/handover.py"
    JOBS   = "HANDOVER_JOBS"

    def __init__(self, name="handover", run=None, jobs=None):
        super().__init__(name, run, jobs)


class Replay(Setup):
    """The runs of an earlier measure read again: nothing is simulated; each
    run's folder must hold the parameter file this script would write."""

    run_decks = adler.Replay.run_decks


def main(argv):
    args = list(argv[1:])
    if args not in ([], ["--replay"]):
        print("usage: handover.py [--replay]", file=sys.stderr)
        return 2
    out = bench(Replay() if args else Setup())
    if out["refused"]:
        print(f"handover failed: the run was refused ({out['refused']}); "
              "handover_ratio not printed", file=sys.stderr)
        return 1
    print(f"handover_ratio = {out['ratio']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, ValueError, loopmeas.MeasureError) as error:
        print(f"handover failed: {error}", file=sys.stderr)
        sys.exit(1)
