# =============================================================================
# plant_params.py              plant parameter files from the corner runs
# =============================================================================
#
#   python3 -m model.plant_params [--runs tests/cases/plant] [--out model] [--check]
#
# Writes model/params_<corner>.json: the tank, injection and elflop sections
# from the osc and inj benches' runs in tests/cases/plant/<corner>/, the
# other sections carried unchanged from the file it rewrites. Each injection
# strength comes from characterisation.json: f_L from its Adler section, the
# null (tank crossing after the reference edge at that strength's null), the
# weak step (tank frequency under weak injection less under strong at the
# same code) and elflop's turns (against the strength's own null, both read
# from the reference edge). A characterisation without any of them, or one
# whose turn run was refused, gives no file for its corner: the plant cannot
# be built there. The tuning curve is the band edges with the
# fine steps' measured shape between them:
#
#   f(c, n) = f0(c) - (f0(c) - f128(c)) S(n) + (f_search - f_lock)
#
# S(n) is the running sum of a quadratic step profile through the steps at
# codes 0, 63 and 127, scaled to S(128) = 1. The edges are taken in lock
# loading; the plant's curve is the search loading (the counts), and the
# turn-on shift takes it back to lock loading under injection.
# --check fails when a committed file differs from what it would write.

import argparse
import csv
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import params as parameters                  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COARSE_CODES = 64
FINE_UNITS = 128
TABLE_CODES = list(range(0, FINE_UNITS + 1, 8))
INDUCTANCE_NH = 0.25
FIT_STEP_TOLERANCE = 0.15       # the loop fit's step against the curve's, relative
CARRIED = ("reference", "counter", "logic", "oscillator_noise", "pulsegen_noise",
           "qdiv_noise", "lanebuf_noise", "run")
T_OSC = 1 / 12.8e9
TURN_AGREE = 0.01e-12           # offset and half-width against the turns, s
FREE_AGREE = 1e-3               # Hz: weak_step against the free shifts
STRENGTHS = ("strong", "weak")
ADLER_STRENGTH_KEYS = ("f_lock", "free_shift", "null_delay")
TURN_KEYS = ("early_turn", "late_turn", "offset", "half_width")
REFERENCE = "reference edge"    # the frame turns.reference names

OSC_LINE = re.compile(
    r"^band holding 12\.8 GHz: (?P<band>\d+); .*fine steps 0->1: (?P<s0>-?\d+\.\d+) MHz, "
    r"63->64: (?P<s63>-?\d+\.\d+) MHz, 127->128: (?P<s127>-?\d+\.\d+) MHz.*; "
    r"search (?P<search>\d+\.\d+) GHz, lock (?P<lock>\d+\.\d+) GHz;")
TANK_LINE = re.compile(
    r"^\* tank fit \(schematic, fit\.cir\): coarse (?P<coarse>\d+), fine (?P<fine>\d+) nearest "
    r"12\.8 GHz \(simulated codes\), step (?P<step>-?\d+\.\d+) MHz")
INJECTION_LINE = re.compile(
    r"^\* injection fit \(schematic, fit\.cir, strong\): f_L (?P<f_lock>\d+\.\d+) MHz .*"
    r"pulse (?P<pulse>\d+\.\d+) ps, .*dead band (?P<band>\d+\.\d+) ps derived from the "
    r"pulse width")


class RunError(ValueError):
    pass


def leaf(value, source):
    return {"value": value, "source": source}


# ---- inputs ---------------------------------------------------------------------------
def read_tuning(path):
    """Band edges (f at fine 0, f at fine 128) in Hz, one pair a coarse code."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from error
    if not rows or not {"coarse", "fine0_ghz", "fine128_ghz"} <= set(rows[0]):
        raise RunError(f"{path}: needs columns coarse, fine0_ghz, fine128_ghz")
    edges = {}
    for row in rows:
        try:
            code = int(row["coarse"])
            top, bottom = float(row["fine0_ghz"]) * 1e9, float(row["fine128_ghz"]) * 1e9
        except (TypeError, ValueError) as error:
            raise RunError(f"{path}: unparsed row {row}") from error
        if not (math.isfinite(top) and math.isfinite(bottom)) or code in edges:
            raise RunError(f"{path}: bad or repeated row for coarse {code}")
        edges[code] = (top, bottom)
    if sorted(edges) != list(range(COARSE_CODES)):
        raise RunError(f"{path}: coarse codes are not 0 to {COARSE_CODES - 1}")
    table = np.array([edges[code] for code in range(COARSE_CODES)])
    if np.any(table[:, 1] >= table[:, 0]):
        raise RunError(f"{path}: fine 128 is not below fine 0 in every band")
    if np.any(np.diff(table, axis=0) >= 0):
        raise RunError(f"{path}: band edges do not fall with the coarse code")
    return table


def read_runs(path):
    """The osc and loop benches' figures from the copied log lines."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from error
    found = {}
    for name, pattern in (("osc", OSC_LINE), ("tank", TANK_LINE), ("injection", INJECTION_LINE)):
        matches = [m for m in map(pattern.match, lines) if m]
        if len(matches) != 1:
            raise RunError(f"{path}: {len(matches)} {name} lines, not 1")
        found[name] = {key: float(value) for key, value in matches[0].groupdict().items()}
    steps = [found["osc"][key] for key in ("s0", "s63", "s127")]
    if not all(step < 0 for step in steps) or found["tank"]["step"] >= 0:
        raise RunError(f"{path}: a fine step does not fall (a higher code must lower f)")
    return found


def wrap(value, period=T_OSC):
    """A time difference into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def read_characterisation(path):
    """Both strengths from characterisation.json: {"run", "weak_step" (Hz),
    "null_gap" (s), strong and weak: {"f_lock" (Hz), "free_shift" (Hz),
    "null_delay" (s, the tank crossing after the reference edge at the
    strength's null) and the turns early_turn, late_turn, offset, half_width
    (s, against the strength's own null, both read from the reference edge:
    turns.reference)}}. A missing or garbled key, a file whose turns are not
    against the reference edge, or a refused turn run, is a RunError that
    names it."""
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise RunError(f"{path}: cannot read ({error.strerror})") from error
    except ValueError as error:
        raise RunError(f"{path}: not parsed ({error})") from error
    if not isinstance(data, dict):
        raise RunError(f"{path}: not a characterisation (top level is not a table)")

    def number(where, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise RunError(f"{path}: {where} is not a number ({value!r})")
        return float(value)

    def take(section, where, key):
        if not isinstance(section, dict) or key not in section:
            raise RunError(f"{path}: no {where}.{key} (a characterisation made before the "
                           "strengths' free-running shifts and nulls against the reference "
                           "edge; make plant makes it again)")
        return number(f"{where}.{key}", section[key])

    adler, turns = data.get("adler"), data.get("turns")
    if not isinstance(data.get("run"), str) or not data["run"].strip():
        raise RunError(f"{path}: no run named")
    found = {"run": data["run"], "weak_step": take(adler, "adler", "weak_step"),
             "null_gap": take(adler, "adler", "null_gap")}
    if not isinstance(turns, dict) or turns.get("reference") != REFERENCE:
        raise RunError(f"{path}: no turns against the reference edge (turns.reference is not "
                       f"{REFERENCE!r}; make plant makes it again)")
    refused = []
    for label in STRENGTHS:
        entry = {key: take((adler or {}).get(label), f"adler.{label}", key)
                 for key in ADLER_STRENGTH_KEYS}
        if entry["f_lock"] <= 0:
            raise RunError(f"{path}: adler.{label}.f_lock {entry['f_lock']} is not positive")
        turn = turns.get(label)
        if isinstance(turn, dict) and "refused" in turn:
            refused.append(f"{label}: {turn['refused']}")
            continue
        entry.update({key: take(turn, f"turns.{label}", key) for key in TURN_KEYS})
        if abs(take(turn, f"turns.{label}", "null") - entry["null_delay"]) > TURN_AGREE:
            raise RunError(f"{path}: turns.{label}.null is not adler.{label}.null_delay")
        centre = (entry["early_turn"] + entry["late_turn"]) / 2
        half = (entry["late_turn"] - entry["early_turn"]) / 2
        if abs(centre - entry["offset"]) > TURN_AGREE or abs(half - entry["half_width"]) > TURN_AGREE:
            raise RunError(f"{path}: turns.{label}: offset and half-width are not those of its "
                           "turns")
        for key in ("early_turn", "late_turn"):
            if abs(entry[key]) > T_OSC / 4:
                raise RunError(f"{path}: turns.{label}.{key} lies more than a quarter period "
                               "from the strength's null")
        found[label] = entry
    if refused:
        raise RunError(f"{path}: a turn run was refused ({'; '.join(refused)}): the plant "
                       "cannot be built at this corner")
    strong, weak = found["strong"], found["weak"]
    if abs(weak["free_shift"] - strong["free_shift"] - found["weak_step"]) > FREE_AGREE:
        raise RunError(f"{path}: adler.weak_step is not the weak free shift less the strong")
    if abs(wrap(weak["null_delay"] - strong["null_delay"]) - found["null_gap"]) > TURN_AGREE:
        raise RunError(f"{path}: adler.null_gap is not the weak null delay less the strong")
    return found


# ---- curve ------------------------------------------------------------------------------
def step_shape(steps):
    """S(n) at n = 0 to 128: running sum of the quadratic through the steps
    at codes 0, 63 and 127 (centres 0.5, 63.5, 127.5), S(128) = 1."""
    magnitudes = np.abs(np.asarray(steps, dtype=float))
    profile = np.polyfit([0.5, 63.5, 127.5], magnitudes, 2)
    each = np.polyval(profile, np.arange(FINE_UNITS) + 0.5)
    if np.any(each <= 0):
        raise RunError("the step profile does not stay positive across the bank")
    total = np.concatenate([[0.0], np.cumsum(each)])
    return total / total[-1]


def curve(edges, shape, shift_hz):
    """f(c, n) in Hz at every code, search loading."""
    top, bottom = edges[:, :1], edges[:, 1:]
    return top - (top - bottom) * shape[None, :] + shift_hz


def capacitance_fit(table):
    """fixed, coarse LSB, fine unit in fF from 1/(2 pi f)^2 L of the edges."""
    rows, values = [], []
    for code in range(COARSE_CODES):
        for fine in (0, FINE_UNITS):
            rows.append([1.0, code, fine])
            values.append(1e15 / ((2 * math.pi * table[code, fine]) ** 2 * INDUCTANCE_NH * 1e-9))
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return [float(value) for value in solution]


# ---- sections ---------------------------------------------------------------------------
def sections(corner, edges, runs, measured, label=None, folder=None):
    """tank, injection and elflop sections of the corner's parameter file:
    the tuning table from tuning.csv and runs.log, both strengths from the
    characterisation (read_characterisation). label names the run in every
    source (default the characterisation's own run field), folder the files'
    folder (default tests/cases/plant/<corner>)."""
    osc, tank_fit, injection = runs["osc"], runs["tank"], runs["injection"]
    run = label or measured["run"]
    folder = folder or f"tests/cases/plant/{corner}"
    shift = (osc["search"] - osc["lock"]) * 1e9
    shape = step_shape([osc["s0"], osc["s63"], osc["s127"]])
    table = curve(edges, shape, shift)

    code, fine = int(tank_fit["coarse"]), int(tank_fit["fine"])
    curve_step = (table[code, fine + 1] - table[code, fine]) / 1e6
    error = abs(curve_step / tank_fit["step"] - 1)
    if error > FIT_STEP_TOLERANCE:
        raise RunError(f"{corner}: the curve's step {curve_step:.3f} MHz at coarse {code} fine "
                       f"{fine} misses the loop fit's {tank_fit['step']:.3f} MHz by "
                       f"{100 * error:.0f} %")

    osc_where = f"{run}, osc bench at {corner}"
    loop_where = f"{run}, loop bench at {corner} (fit.cir, strong injection)"
    held = f"{run}, inj bench at {corner}, {folder}/characterisation.json"
    table_source = (f"{osc_where}: band edges at fine 0 and 128 ({folder}/"
                    f"tuning.csv), the fine steps' shape between them from the steps at codes "
                    f"0, 63, 127 ({osc['s0']}, {osc['s63']}, {osc['s127']} MHz), moved to "
                    f"search loading by {shift / 1e6:+.3f} MHz; the curve's step at coarse "
                    f"{code} fine {fine} is {curve_step:.3f} MHz against the loop fit's "
                    f"{tank_fit['step']:.3f} MHz")
    fixed, lsb, unit = capacitance_fit(curve(edges, np.array([0.0] * FINE_UNITS + [1.0]), 0.0))
    fit_source = (f"{osc_where}: least-squares capacitance fit (1/(2 pi f)^2 L, L = "
                  f"{INDUCTANCE_NH} nH) of the band edges; the plant reads the table")
    strong, weak = measured["strong"], measured["weak"]
    tank = {
        "table_fine_codes":  leaf([float(n) for n in TABLE_CODES], table_source),
        "table_f_ghz":       leaf([[round(float(table[c, n]) / 1e9, 7) for n in TABLE_CODES]
                                   for c in range(COARSE_CODES)], table_source),
        "inductance_nh":     leaf(INDUCTANCE_NH, "cells/coil.spice: 0.25 nH a side"),
        "fixed_ff":          leaf(round(fixed, 3), fit_source),
        "coarse_lsb_ff":     leaf(round(lsb, 4), fit_source),
        "coarse_bits":       leaf(6, "tank_core's coarse ports c0 to c5"),
        "fine_units":        leaf(FINE_UNITS, "bank_fine: 128 unary units"),
        "fine_unit_ff":      leaf(round(unit, 5), fit_source),
        "cap_scale":         leaf(1.0, "capacitances above are the corner's own fit"),
        "turn_on_shift_mhz": leaf(round((osc["lock"] - osc["search"]) * 1e3, 4),
                                  f"{osc_where}: frequency at one code in lock loading less "
                                  "search loading (div8buf's gate shut against open); the "
                                  "tank under strong injection"),
        "weak_step_mhz":     leaf(round(measured["weak_step"] / 1e6, 4),
                                  f"{held}: adler.weak_step, the free-running frequency under "
                                  "weak injection less under strong at the same code"),
        "coarse_code":       leaf(code, f"{loop_where}: the tank fit's code nearest 12.8 GHz"),
        "fine_step_mhz":     leaf(tank_fit["step"], f"{loop_where}: tank fit's step at coarse "
                                  f"{code} fine {fine}"),
    }
    injection_section = {
        "lock_range_mhz":      leaf(round(strong["f_lock"] / 1e6, 4),
                                    f"{held}: adler.strong.f_lock (Adler's f_L)"),
        "weak_lock_range_mhz": leaf(round(weak["f_lock"] / 1e6, 4),
                                    f"{held}: adler.weak.f_lock (Adler's f_L)"),
        "pulse_width_ps":      leaf(injection["pulse"], f"{loop_where}: pulse width"),
        "null_delay_ps":       leaf(round(strong["null_delay"] * 1e12, 4),
                                    f"{held}: adler.strong.null_delay, tank crossing after "
                                    "the reference edge at the strong null"),
        "weak_null_delay_ps":  leaf(round(weak["null_delay"] * 1e12, 4),
                                    f"{held}: adler.weak.null_delay, tank crossing after the "
                                    "reference edge at the weak null"),
    }

    def band(label, values):
        where = (f"{held}: turns.{label} (early turn {values['early_turn'] * 1e12:+.3f} ps, "
                 f"late turn {values['late_turn'] * 1e12:+.3f} ps after the {label} null)")
        # the band's centre as a timing against the strength's own null,
        # positive early: a crossing after the null is a negative timing
        centre = -values["offset"] * 1e12
        return (leaf(round(values["half_width"] * 1e12, 4), where + ": half-width"),
                leaf(round(centre, 4), where + ": centre against the " + label + " null, "
                     "positive early"))
    strong_band, strong_offset = band("strong", strong)
    weak_band, weak_offset = band("weak", weak)
    elflop = {"dead_band_ps": strong_band, "offset_ps": strong_offset,
              "weak_dead_band_ps": weak_band, "weak_offset_ps": weak_offset}
    return {"tank": tank, "injection": injection_section, "elflop": elflop}


def named(folder):
    """A folder as the sources name it: from the checkout's root when inside."""
    try:
        return str(pathlib.Path(folder).resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def compose(corner, runs_dir, carried):
    folder = pathlib.Path(runs_dir) / corner
    measured = read_characterisation(folder / "characterisation.json")
    data = {"about": (f"nevquad plant and model parameters, {corner} corner, written by "
                      "model/plant_params.py; every value names its source. tank, injection "
                      f"and elflop come from the {measured['run']} ({named(folder)}:"
                      " tuning.csv, runs.log, characterisation.json), both injection strengths"
                      " measured; reference, counter, logic, run and the noise sections are "
                      "carried unchanged (the reference's profile from the specification, the "
                      "rest planned or model choices). The model bench replaces every section "
                      "a block simulation gives."),
            "corner": corner}
    for section in ("reference",):
        data[section] = carried[section]
    data.update(sections(corner, read_tuning(folder / "tuning.csv"),
                         read_runs(folder / "runs.log"), measured, folder=named(folder)))
    for section in CARRIED[1:]:
        data[section] = carried[section]
    parameters.parse(data, f"params_{corner}")
    return data


def dumps(data):
    """JSON with each list of numbers on one line."""
    text = json.dumps(data, indent=2)
    return re.sub(r"\[\s*([-0-9.eE]+(?:,\s*[-0-9.eE]+)*)\s*\]",
                  lambda match: "[" + ", ".join(match.group(1).split()).replace(",,", ",") + "]",
                  text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plant_params")
    parser.add_argument("--runs", default=str(ROOT / "tests" / "cases" / "plant"))
    parser.add_argument("--out", default=str(ROOT / "model"))
    parser.add_argument("--check", action="store_true",
                        help="compare with the files in --out, write nothing")
    args = parser.parse_args(argv)
    status = 0
    for corner in CORNERS:
        path = pathlib.Path(args.out) / f"params_{corner}.json"
        try:
            carried = json.loads(path.read_text())
            text = dumps(compose(corner, args.runs, carried))
        except (OSError, ValueError, KeyError) as error:
            # this corner's file is not written; the others still are
            print(f"error: {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        if args.check:
            same = path.read_text() == text
            print(f"{corner}: {'same' if same else 'differs from the runs'}")
            status |= not same
        else:
            # written aside and moved in, so that a bench reading it meanwhile
            # sees the old file or the new one whole
            aside = path.with_name(path.name + ".new")
            aside.write_text(text)
            os.replace(aside, path)
            print(f"{corner}: wrote {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
