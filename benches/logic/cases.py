# =============================================================================
# cases.py                       the logic's cases around the plant, cocotb
# =============================================================================
#
# One cocotb test runs the plan that benches/logic/run.py wrote: each job
# powers the RTL up against a fresh plant, runs its sequence, judges it and
# appends one record to the results file. A job that raises is a failure.

import copy
import json
import math
import os
import random
import time

import cocotb

from benches.logic import measure
from benches.logic.harness import (ADDRESS_STATUS, ADDRESS_WEAK, STATUS_CAL_FAIL, Harness,
                                   interface_faults)
from model import params as parameters
from model.plant import Amplitude, LoopPlant, Strength, plant_settings

LOCK_LIMIT_S = 4e-6           # lock from power-up or from a return
RUN_LIMIT_S = 8e-6            # a run that has not locked by then stops
HOLD_S = 1e-6                 # held past lock: no lol, no slip, code in margin
CENTRE_HOLD_S = 2e-6          # from power-up: held past lock, the centring done
FINE_MARGIN = 16
FINE_TOP = 128
LOL_LIMIT_S = 100e-9          # reference stop to lol
AMPLITUDE_WINDOW_V = (0.40, 0.45)
AMP_RESET = 4
CENTRE_LIMIT = 0.75           # held code from the null, fine codes
# The centring steps one code past the last code read dead over a 24-cycle
# dwell; a code read dead may lie past the band's edge by the transit left
# after the dwell, (1 - g)^192 of a code, under 0.02 at each corner's weak g.
PAST_LIMIT = 1.05             # code past the dead band's edge, fine codes
# Strong injection pulls in without a slip from a turn-on detuning under
# 0.8 of its lock range; the search must end within it, a count error of
# one included.
TURN_ON_FRACTION = 0.8


# ---- plant set-up -------------------------------------------------------------
def load_json(path):
    with open(path) as handle:
        return json.load(handle)


class Setup:
    """Parameters and amplitude curves named by the plan."""

    def __init__(self, plan):
        curves = load_json(plan["amplitude"])
        self.threshold_v = curves["threshold_v"]
        self.curves = curves["curves"]
        self.sweep_curve = curves["sweep_curve"]
        self.cache = {}

    def settings(self, job, curve=None):
        key = (job["params"], json.dumps(job.get("changes", {}), sort_keys=True), curve)
        if key not in self.cache:
            params = parameters.load(job["params"])
            params = parameters.with_changes(params, job.get("changes", {}))
            volts = self.curves[curve or self.sweep_curve]["volts"]
            self.cache[key] = plant_settings(params, Amplitude(volts, self.threshold_v))
        return self.cache[key]

    def plant(self, job, curve=None):
        settings = self.settings(job, curve)
        theta = random.Random(job.get("seed", 1)).uniform(-math.pi, math.pi)
        return LoopPlant(settings, job["target_hz"] / settings.multiply,
                         job.get("count_error", 0), theta)


# ---- shared sequences and judgements ----------------------------------------------
def lock_rises(harness):
    return harness.last_flags[0] == 1


def lol_rises(harness):
    return harness.last_flags[1] == 1


def cal_fail_rises(harness):
    return harness.last_flags[2] == 1


async def lock_from(harness, start, limit_s=RUN_LIMIT_S, hold_s=HOLD_S):
    """Run until lock, then hold; the lock time from start in us, or None."""
    locked = await harness.run_for(limit_s - (harness.time_s - start), until=lock_rises)
    if not locked:
        return None
    await harness.run_for(hold_s)
    return measure.lock_time_us(harness.column("time"), harness.column("lock"), start)


def judge_hold(harness, faults, start, what="hold"):
    """Past the lock edge: lock stays, no slip, no lol, code in margin."""
    lock = harness.column("lock", start)
    fine = harness.column("fine", start)
    slips = harness.column("slips", start)
    lol = harness.column("lol", start)
    if not lock:
        faults.append(f"{what}: no samples")
        return
    if not all(lock):
        faults.append(f"{what}: lock fell")
    if any(lol):
        faults.append(f"{what}: lol raised")
    if slips[-1] != slips[0]:
        faults.append(f"{what}: the phase slipped {slips[-1] - slips[0]} cycles while lock was high")
    outside = [code for code in fine if not FINE_MARGIN <= code <= FINE_TOP - FINE_MARGIN]
    if outside:
        faults.append(f"{what}: fine code {outside[0]} within {FINE_MARGIN} of a bank end")
    if harness.has["inj_weak"] and not all(harness.column("inj_weak", start)):
        faults.append(f"{what}: injection strong while locked")


def null_code(plant, coarse, away_ps=0.0):
    """Fractional fine code of the locked-mode null in a coarse band: the code
    whose tank, as it runs under weak injection (the turn-on shift and the
    weak step), holds the phase read at the weak dead band's centre (its
    offset), or away_ps from it; None when no code of the band does."""
    settings = plant.settings
    weak = plant.weak
    held = measure.held_detuning_hz(weak.kick, weak.gain, plant.period, plant.target_hz,
                                    weak.offset_ps + away_ps)
    wanted = plant.target_hz + held - plant.shift_hz - settings.injected_shift_hz(weak=True)
    curve = plant.curve
    return measure.fractional_code([curve(coarse, code) for code in range(curve.fine_codes + 1)],
                                   wanted)


def judge_centre(harness, faults, since=None):
    """The held code's distance from the null, fine codes, at the run's end;
    from since (s) on, the code never more than one code past the band."""
    coarse, fine = harness.trace[-1][1], harness.trace[-1][2]
    plant = harness.plant
    null = null_code(plant, coarse)
    if null is None:
        faults.append(f"no null in coarse band {coarse}")
        return {}
    if since is not None:
        edges = [null_code(plant, coarse, sign * plant.settings.weak.dead_band_ps)
                 for sign in (-1, 1)]
        if None in edges:
            faults.append(f"dead band edges outside coarse band {coarse}")
            return {}
        low, high = min(edges) - PAST_LIMIT, max(edges) + PAST_LIMIT
        held = harness.column("fine", since)
        past = [code for code in held if not low <= code <= high]
        if past:
            faults.append(f"fine code {past[0]} more than {PAST_LIMIT:g} codes past the dead "
                          f"band ({min(edges):.3f} to {max(edges):.3f})")
    distance = fine - null
    if abs(distance) > CENTRE_LIMIT:
        faults.append(f"held code {fine} is {distance:+.2f} codes from the null {null:.2f}, "
                      f"over {CENTRE_LIMIT:g}")
    moves = [row[0] for before, row in zip(harness.trace, harness.trace[1:])
             if row[2] != before[2]]
    return {"centre_codes": distance, "null_code": null,
            "last_move_us": moves[-1] * 1e6 if moves else None}


def judge_lock(harness, faults, lock_time, start=0.0, limit_s=LOCK_LIMIT_S):
    if lock_time is None:
        faults.append(f"no lock within {RUN_LIMIT_S * 1e6:.0f} us")
        return
    if lock_time > limit_s * 1e6:
        faults.append(f"lock at {lock_time:.3f} us, over {limit_s * 1e6:.0f} us")
    judge_hold(harness, faults, start + lock_time * 1e-6)


def judge_turn_on(plant, detunings_mhz, faults):
    """Each turn-on's detuning within TURN_ON_FRACTION of the strong f_L."""
    settings = plant.settings
    lock_range_mhz = settings.strong.gain * settings.f_ref / (2 * math.pi) * 1e-6
    try:
        over = measure.turn_on_over(detunings_mhz, lock_range_mhz, TURN_ON_FRACTION)
    except measure.TraceError as error:
        faults.append(f"turn-on: {error}")
        return
    for value in over:
        faults.append(f"turn-on detuning {value:+.2f} MHz over {TURN_ON_FRACTION:g} of the "
                      f"strong f_L ({TURN_ON_FRACTION * lock_range_mhz:.2f} MHz)")


def turn_on(harness, start=0.0):
    return measure.turn_on_detuning_mhz(harness.column("time", start),
                                        harness.column("inj_en", start),
                                        harness.column("detuning", start))


def codes(harness):
    row = harness.trace[-1]
    return {"coarse": row[1], "fine": row[2]}


def band_target(settings, fine_code):
    """A target at a fractional fine code of the band nearest N f_ref, as the
    tank runs under weak injection (the curve moved by the turn-on shift and
    the weak step)."""
    curve = settings.curve
    nominal = settings.multiply * settings.f_ref
    band = min(range(curve.coarse_codes), key=lambda code: abs(curve.band_centre(code) - nominal))
    low = math.floor(fine_code)
    fraction = fine_code - low
    return band, ((1 - fraction) * curve(band, low) + fraction * curve(band, low + 1)
                  + settings.injected_shift_hz(weak=True))


# ---- jobs -------------------------------------------------------------------------
async def job_interface(harness, setup, job):
    return {"faults": interface_faults(harness.dut)}


async def job_lock(harness, setup, job):
    """Lock from power-up: sweep points and named cases."""
    faults = []
    plant = setup.plant(job)
    check_coarse(harness, plant)
    await harness.power_up(plant)
    lock_time = await lock_from(harness, 0.0, hold_s=CENTRE_HOLD_S)
    judge_lock(harness, faults, lock_time)
    if any(harness.column("cal_fail")):
        faults.append("cal fail")
    centre = judge_centre(harness, faults, lock_time * 1e-6) if lock_time is not None else {}
    detunings = turn_on(harness)
    judge_turn_on(plant, detunings, faults)
    return {"faults": faults, "lock_time_us": lock_time, "turn_on_mhz": detunings,
            **centre, **codes(harness)}


async def job_cal_fail(harness, setup, job):
    faults = []
    plant = setup.plant(job)
    check_coarse(harness, plant)
    await harness.power_up(plant)
    came = await harness.run_for(job["limit_us"] * 1e-6, until=cal_fail_rises)
    if not came:
        faults.append(f"no cal fail within {job['limit_us']} us")
    else:
        await harness.run_for(0.5e-6)
        status = await harness.read_register(ADDRESS_STATUS)
        if not status >> STATUS_CAL_FAIL & 1:
            faults.append(f"status register {status:#06x} holds no cal fail flag")
        if status & 7 != 7:
            faults.append(f"status register {status:#06x} mode is not cal fail (7)")
        since = harness.first_time("cal_fail")
        for name in ("inj_en", "lock", "div_en"):
            if any(harness.column(name, since + 20e-9)):
                faults.append(f"{name} high after cal fail")
        if not all(harness.column("cal_fail", since)):
            faults.append("cal fail fell")
    if any(harness.column("lock")):
        faults.append("lock rose")
    return {"faults": faults, "turn_on_mhz": turn_on(harness), **codes(harness)}


async def job_reference_stop(harness, setup, job):
    faults = []
    plant = setup.plant(job)
    check_coarse(harness, plant)
    await harness.power_up(plant)
    lock_time = await lock_from(harness, 0.0, hold_s=0.5e-6)
    if lock_time is None:
        return {"faults": ["no lock before the reference stops"], **codes(harness)}
    probed = await harness.stop_reference(job["stop_us"] * 1e-6,
                                          plant.f_ref * job["return_factor"], LOL_LIMIT_S)
    if probed["lol"] != 1:
        faults.append(f"lol not raised {LOL_LIMIT_S * 1e9:.0f} ns after the stop")
    if probed["lock"] != 0:
        faults.append(f"lock still high {LOL_LIMIT_S * 1e9:.0f} ns after the stop")
    returned = harness.time_s
    relock = await lock_from(harness, returned)
    if relock is None:
        faults.append(f"no relock within {RUN_LIMIT_S * 1e6:.0f} us of the return")
    else:
        if relock > LOCK_LIMIT_S * 1e6:
            faults.append(f"relock at {relock:.3f} us, over {LOCK_LIMIT_S * 1e6:.0f} us")
        judge_hold_quiet(harness, faults, returned + relock * 1e-6)
    return {"faults": faults, "lock_time_us": relock, "turn_on_mhz": turn_on(harness, returned),
            **codes(harness)}


def judge_hold_quiet(harness, faults, start):
    """As judge_hold, with lol left set from an earlier loss (it is sticky)."""
    extra = []
    judge_hold(harness, extra, start)
    faults.extend(fault for fault in extra if "lol" not in fault)


async def job_dead_band(harness, setup, job):
    """Locked-mode dead band given in codes, null at a fractional code."""
    faults = []
    base = setup.settings(job)
    band, target = band_target(base, job["null_code"])
    step = base.curve(band, 64) - base.curve(band, 65)
    f_lock = base.weak.gain * base.f_ref / (2 * math.pi)
    code_ps = step / (2 * math.pi * f_lock * target) * 1e12
    settings = copy.copy(base)
    # the band centred on the weak null, which keeps its place
    settings.weak = Strength(base.weak.gain, job["half_codes"] * code_ps, base.weak.null_ps,
                             base.weak.prc, base.weak.null_ps, base.weak.f_osc_hz)
    theta = random.Random(job.get("seed", 1)).uniform(-math.pi, math.pi)
    plant = LoopPlant(settings, target / settings.multiply, job.get("count_error", 0), theta)
    check_coarse(harness, plant)
    weak = settings.weak
    if not harness.has["inj_weak"]:
        return {"faults": ["no inj_weak port: locked mode has no weak dead band to test"]}

    await harness.power_up(plant)
    lock_time = await lock_from(harness, 0.0, hold_s=job["hold_us"] * 1e-6)
    info = {"lock_time_us": lock_time, "turn_on_mhz": turn_on(harness),
            "dead_band_ps": weak.dead_band_ps, "code_ps": code_ps}
    if lock_time is None:
        return {"faults": [f"no lock within {RUN_LIMIT_S * 1e6:.0f} us"], **info, **codes(harness)}
    if lock_time > LOCK_LIMIT_S * 1e6:
        faults.append(f"lock at {lock_time:.3f} us, over {LOCK_LIMIT_S * 1e6:.0f} us")
    if any(harness.column("lol")):
        faults.append("lol raised")
    if harness.column("coarse", lock_time * 1e-6)[-1] != band:
        faults.append(f"locked in coarse {harness.trace[-1][1]}, not the band of the null ({band})")
    null = job["null_code"]
    held = harness.column("fine", lock_time * 1e-6)
    far = [code for code in held if abs(code - null) > job["half_codes"] + 1]
    if far:
        faults.append(f"fine code {far[0]} more than a code outside the band about {null}")

    if job.get("drift_codes"):
        drift_start = harness.time_s
        ramp_s = job["drift_us"] * 1e-6
        shift = job["drift_codes"] * step

        def ramp(h):
            h.plant.shift_hz = shift * min(1.0, (h.time_s - drift_start) / ramp_s)
        harness.hooks.append(ramp)
        await harness.run_for(ramp_s + job["settle_us"] * 1e-6)
        final = harness.time_s - job["judge_us"] * 1e-6
        lock = harness.column("lock", final)
        fine = harness.column("fine", final)
        dead = harness.column("dead", final)
        slips = harness.column("slips", final)
        if all(lock) and slips[-1] != slips[0]:
            faults.append(f"lock held while the phase slipped {slips[-1] - slips[0]} cycles")
        if all(lock):
            if len(set(fine)) != 1:
                faults.append(f"lock held while the code hunts over {sorted(set(fine))}")
            elif not all(dead):
                faults.append(f"lock held at code {fine[0]} outside the dead band")
        info["after_drift"] = ("lock held at one code" if all(lock) and len(set(fine)) == 1
                               else "lock fell" if not all(lock) else "lock held, code hunts")
    info.update(judge_centre(harness, faults))
    return {"faults": faults, **info, **codes(harness)}


async def job_amplitude(harness, setup, job):
    faults = []
    plant = setup.plant(job, curve=job["curve"])
    check_coarse(harness, plant)
    if not harness.has["amp"] or not harness.has["amp_hi"]:
        return {"faults": ["no amp or amp_hi port: no amplitude calibration"]}
    volts = plant.settings.amplitude.volts
    threshold = plant.settings.amplitude.threshold_v
    expected = max(code for code in range(8) if volts[code] <= threshold)
    if expected != setup.curves[job["curve"]]["expect"]:
        raise ValueError(f"amplitude curve {job['curve']}: expect {setup.curves[job['curve']]['expect']}"
                         f" but the curve gives {expected}")

    await harness.power_up(plant)
    await harness.run_for(LOCK_LIMIT_S, until=lambda h: h.last_flags[3] == 1)
    amp = harness.column("amp")
    div_en = harness.column("div_en")
    if amp[0] != AMP_RESET:
        faults.append(f"amp code {amp[0]} at power-up, not {AMP_RESET}")
    if 1 not in div_en:
        faults.append("no count began")
        result = amp[-1]
    else:
        # from the first count to injection turn-on
        first = div_en.index(1)
        result = amp[first]
        if len(set(amp[first:])) != 1:
            faults.append(f"amp code moved during the search: {sorted(set(amp[first:]))}")
    if result != expected:
        faults.append(f"amp code {result}, expected {expected}")
    low, high = AMPLITUDE_WINDOW_V
    if not low <= volts[result] <= high:
        faults.append(f"swing {volts[result]:.3f} V outside {low} to {high} V")

    # the weak strength in force is the weak table's entry for the code
    info = {}
    if harness.has["weak_sel"]:
        table = await harness.read_register(ADDRESS_WEAK)
        entry = (table >> (2 * harness.read("amp"))) & 3
        weak_sel = harness.read("weak_sel")
        info = {"weak_sel": weak_sel}
        if weak_sel != entry:
            faults.append(f"weak_sel {weak_sel}, the weak table {table:#06x} holds {entry} "
                          f"for amp code {harness.read('amp')}")
    else:
        faults.append("no weak_sel port: no weak strength from the amp code")
    return {"faults": faults, "amp": result, "swing_v": volts[result], **info}


async def job_re_search(harness, setup, job):
    faults = []
    plant = setup.plant(job)
    check_coarse(harness, plant)
    await harness.power_up(plant)
    lock_time = await lock_from(harness, 0.0, hold_s=0.5e-6)
    if lock_time is None:
        return {"faults": ["no lock before the disturbance"], **codes(harness)}
    disturbed = harness.time_s
    rate = job.get("ramp_mhz_per_us", 0.0) * 1e12
    if rate:
        harness.hooks.append(lambda h: setattr(h.plant, "shift_hz",
                                               rate * (h.time_s - disturbed)))
    else:
        plant.shift_hz = job["jump_mhz"] * 1e6
    came = await harness.run_for(job["lol_limit_us"] * 1e-6, until=lol_rises)
    if not came:
        faults.append(f"no lol within {job['lol_limit_us']} us")
        return {"faults": faults, **codes(harness)}
    lost = harness.time_s
    harness.hooks.clear()
    relock = await lock_from(harness, lost)
    if relock is None:
        faults.append(f"no relock within {RUN_LIMIT_S * 1e6:.0f} us of lol")
    else:
        if relock > LOCK_LIMIT_S * 1e6:
            faults.append(f"relock at {relock:.3f} us after lol, over {LOCK_LIMIT_S * 1e6:.0f} us")
        judge_hold_quiet(harness, faults, lost + relock * 1e-6)
    if 1 not in harness.column("div_en", lost):
        faults.append("no count after the loss: no re-search")
    return {"faults": faults, "lock_time_us": relock, "turn_on_mhz": turn_on(harness, lost),
            **codes(harness)}


def check_coarse(harness, plant):
    bits = plant.curve.coarse_codes.bit_length() - 1
    if bits != harness.coarse_bits:
        raise ValueError(f"the parameters' tuning curve has {bits} coarse bits, "
                         f"the RTL {harness.coarse_bits}")


JOBS = {
    "interface":      job_interface,
    "lock":           job_lock,
    "cal_fail":       job_cal_fail,
    "reference_stop": job_reference_stop,
    "dead_band":      job_dead_band,
    "amplitude":      job_amplitude,
    "re_search":      job_re_search,
}


# ---- the plan -----------------------------------------------------------------------
@cocotb.test()
async def plan(dut):
    with open(os.environ["NEVQUAD_LOGIC_PLAN"]) as handle:
        plan = json.load(handle)
    setup = Setup(plan)
    harness = Harness(dut)
    with open(os.environ["NEVQUAD_LOGIC_RESULTS"], "a") as results:
        for job in plan["jobs"]:
            began = time.process_time()
            try:
                record = await JOBS[job["kind"]](harness, setup, job)
            except Exception as error:                                # noqa: BLE001
                record = {"faults": [f"{type(error).__name__}: {error}"]}
            record.update(id=job["id"], kind=job["kind"], label=job["label"],
                          passed=not record["faults"], cpu_s=time.process_time() - began)
            if record["faults"]:
                record["trace"] = harness.summary()
            if plan.get("dump"):
                harness.dump(os.path.join(os.path.dirname(os.environ["NEVQUAD_LOGIC_RESULTS"]),
                                          f"trace_{job['id']}.csv"))
            results.write(json.dumps(record) + "\n")
            results.flush()
