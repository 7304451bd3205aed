# =============================================================================
# settling.py                    settling run: parameters, record, figures
# =============================================================================
#
# settling.cir holds the behavioural loop; this module gives it the corner's
# fitted values through loop_params.spice, runs it and turns its record into
# a lock record (lockmeas). A first short run up to injection turn-on reads
# the phase error there; theta_start is moved so that the full run starts
# START_PHASE degrees off.

import math
import pathlib
import subprocess

import lockmeas

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]

F_REF              = 800e6
MULTIPLY           = 16
T_REF              = 1 / F_REF
TRACKING_PERIOD_NS = 160.0     # locked mode: one step per 16 logic cycles
START_OFFSET       = 2         # fine steps off the nearest code at start
START_PHASE        = 90        # phase error at injection turn-on, degrees
TURN_ON_RUN        = 0.26e-6   # short run, just past injection turn-on
RUN_TIME           = 3.5e-6    # lock near 0.6 us, the centring ends at most 1.63 us
                                # after lock (logic bench), then the held code
STEP_MAX           = 5e-12     # settles within 0.004 ps of a 1.5 ps run
COARSE_LSB_MHZ     = 45.0      # planned; other bands are never selected here
# start of the first run: about 90 degrees at a start 3.36 MHz fast (tt)
PLANNED_DETUNING_HZ = 3.36e6
TURN_ON_S           = 229.6e-9
PLANNED_THETA       = 3.6803

RECORD_VECTORS = ("time", "centre_ns", "psi", "coarse_code", "fine_code",
                  "lock", "early_o", "late_o", "ffree", "inj_en", "inj_weak")
LEVEL = 1.0                # logic high on the deck's bridge outputs
RESET_NS = 6.0             # the logic's outputs are unknown until its reset (5 ns)


class RunError(RuntimeError):
    pass


# ---- logic ----------------------------------------------------------------------

def rtl_sources():
    package = ROOT / "rtl" / "nevquad_pkg.sv"
    wrapper = ROOT / "rtl" / "nevquad_logic_cosim.sv"
    blocks = sorted(path for path in (ROOT / "rtl").glob("*.sv")
                    if path not in (package, wrapper))
    for path in (package, wrapper):
        if not path.is_file():
            raise RunError(f"missing {path}")
    # The first file's timescale carries over to the files after it.
    return [wrapper, package] + blocks


def build_logic(folder, coarse, fine, start_weak):
    command = ["iverilog", "-g2012", "-s", "loop_cosim",
               "-P", "loop_cosim.CONTROL_RESET=5",
               "-P", f"loop_cosim.PRESET_COARSE={coarse}",
               "-P", f"loop_cosim.PRESET_FINE={fine}",
               "-P", f"loop_cosim.START_WEAK={start_weak}",
               "-o", str(folder / "loop_cosim.vvp"),
               str(HERE / "loop_cosim.sv")] + [str(p) for p in rtl_sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError("iverilog failed:\n" + result.stdout + result.stderr)


# ---- parameters -------------------------------------------------------------------

def parameters(coarse, curve, injection, start_fine, theta):
    """loop_params.spice values: the band and fine curve, both strengths' gain,
    null and dead band, the weak step and the weak null's gap, the start phase.

    injection["weak_step"] (Hz): the tank free-running under weak injection
    less under strong at the same code; injection["null_gap"] (s): the weak
    null's tank crossing after the reference edge less the strong one's. Both
    come from the characterisation's adler section (run.py with_turns); a
    dictionary without them is a KeyError: the deck is never run on one tank
    and one null for both strengths."""
    a, b, c = curve
    weak = injection.get("weak", injection)
    weak_step, null_gap = float(injection["weak_step"]), float(injection["null_gap"])
    if not (math.isfinite(weak_step) and math.isfinite(null_gap)):
        raise ValueError("weak step or null gap not finite")
    if abs(null_gap) > T_REF / MULTIPLY / 2:
        raise ValueError(f"null gap {null_gap * 1e12:.2f} ps is not within half a tank period")
    return {
        "coarse_fit":  coarse,
        "band_fit":    c / 1e6,
        "coarse_lsb":  COARSE_LSB_MHZ,
        "fine_step":   -b / 1e6,
        "fine_curve":  a / 1e6,
        "gain_strong": injection["gain"],
        "gain_weak":   weak["gain"],
        "null_strong": injection.get("null", 0.0) * 1e12,
        "band_strong": injection["dead_band"] * 1e12,
        "null_weak":   weak.get("null", 0.0) * 1e12,
        "band_weak":   weak["dead_band"] * 1e12,
        "weak_step":   weak_step / 1e6,
        "null_gap":    null_gap * 1e12,
        "pulse_tau":   injection["pulse_width"] * 1e9,
        "theta_start": theta,
        "run_time":    RUN_TIME,
        "step_max":    STEP_MAX,
    }


def start_theta(curve, start_fine):
    a, b, c = curve
    detuning = a * start_fine ** 2 + b * start_fine + c - MULTIPLY * F_REF
    theta = PLANNED_THETA - 2 * math.pi * (detuning - PLANNED_DETUNING_HZ) * TURN_ON_S
    return math.fmod(theta, 2 * math.pi)


# ---- record -------------------------------------------------------------------------

def read_samples(raw):
    if not raw.is_file():
        raise RunError(f"no {raw}")
    samples = []
    for number, line in enumerate(raw.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(RECORD_VECTORS):
            raise RunError(f"{raw.name} line {number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{raw.name} line {number}: not numbers") from None
        samples.append(dict(zip(RECORD_VECTORS, values)))
    if not samples:
        raise RunError(f"{raw.name} is empty")
    return samples


def _whole(value, what, scale=1.0):
    scaled = value / scale
    nearest = round(scaled)
    if abs(scaled - nearest) > 0.05:
        raise RunError(f"{what} = {value} is not a settled level")
    return int(nearest)


def rows_from_samples(samples, keys):
    """One row per injection instant; the first captured cycle has no
    predecessor to count cycles from and is dropped."""
    f_osc_ghz = keys["fref_mhz"] * keys["multiply"] / 1e3
    multiply = int(keys["multiply"])
    captured = [sample for sample in samples if sample["centre_ns"] > RESET_NS]
    rows = []
    previous = None
    for sample in captured:
        if previous is not None and sample["centre_ns"] <= previous["centre_ns"]:
            raise RunError(f"capture repeats at {sample['centre_ns']:.4f} ns")
        if previous is not None:
            rows.append({
                "time_ns":   sample["centre_ns"],
                "coarse":    _whole(sample["coarse_code"], "coarse"),
                "fine":      _whole(sample["fine_code"], "fine"),
                "lock":      _whole(sample["lock"], "lock", LEVEL),
                "early":     _whole(sample["early_o"], "early", LEVEL),
                "late":      _whole(sample["late_o"], "late", LEVEL),
                "cycles":    lockmeas.cycles_between(
                                 previous["psi"], sample["psi"], multiply),
                "phase_ps":  lockmeas.phase_ps(sample["psi"], f_osc_ghz),
                "ffree_mhz": sample["ffree"],
                "inj_en":    _whole(sample["inj_en"], "inj_en", LEVEL),
            })
        previous = sample
    return rows


def initial_phase_deg(rows, keys):
    f_osc_ghz = keys["fref_mhz"] * keys["multiply"] / 1e3
    for row in rows:
        if row["inj_en"]:
            return row["phase_ps"] * 1e-3 * f_osc_ghz * 360
    return math.nan


# ---- run ------------------------------------------------------------------------------

def run(setup, coarse, curve, injection, start_weak=0):
    """Settling run at the corner; returns the lock result, start code and phase."""
    import numpy as np
    codes = np.arange(129)
    nearest = int(codes[np.argmin(np.abs(np.polyval(curve, codes) - MULTIPLY * F_REF))])
    start_fine = nearest - START_OFFSET
    step_mhz = abs(np.polyval(curve, nearest) - np.polyval(curve, nearest + 1)) / 1e6
    weak = injection.get("weak", injection)
    keys = {"fref_mhz": F_REF / 1e6, "multiply": MULTIPLY, "step_mhz": step_mhz,
            "lock_range_mhz": weak["gain"] * F_REF / (2 * math.pi) / 1e6,
            "tracking_period_ns": TRACKING_PERIOD_NS}
    theta = start_theta(curve, start_fine)
    phase = math.nan
    for name, run_time in (("settling_turn_on", TURN_ON_RUN), ("settling", RUN_TIME)):
        params = parameters(coarse, curve, injection, start_fine, theta)
        params["run_time"] = run_time
        folder = setup.folder(name, params)
        build_logic(folder, coarse, start_fine, start_weak)
        setup.simulate([(name, "settling.cir", params)], minutes=30)
        rows = rows_from_samples(read_samples(folder / "record_raw.txt"), keys)
        phase = initial_phase_deg(rows, keys)
        if not math.isfinite(phase):
            raise RunError("injection never turned on in the settling run")
        if name == "settling_turn_on":
            theta = math.fmod(theta - math.radians(phase - START_PHASE), 2 * math.pi)
    if abs(phase - START_PHASE) > 10:
        raise RunError(f"settling run started {phase:.0f} degrees off, not {START_PHASE}")
    record = folder / "lock_record.csv"
    lockmeas.write_record(record, keys, rows)
    return lockmeas.measure(lockmeas.read_record(record)), start_fine, phase
