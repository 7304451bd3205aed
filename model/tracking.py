# =============================================================================
# tracking.py                  locked-mode tracking wander on the plant
# =============================================================================
#
# The plant in weak lock with the fine code moved by elflop's decisions, as
# the architecture's locked mode states it: no step inside the dead band;
# after `locked_agree` logic cycles of the same decision, one code toward
# the null. When no code's settled phase lies inside the dead band (a band
# narrower than one code's phase move, null between codes) the code steps
# between two neighbours: a limit cycle that is still an injection lock (16
# cycles every reference period) and that adds its deterministic wander to
# the jitter. Only the locked-mode rule is modelled here, not the sequencer.

import math

import numpy as np

from model import params as parameters
from model.plant import Plant

TWO_PI = 2.0 * math.pi


def code_move_ps(step_hz, lock_range_hz, f_osc):
    """Settled timing moved by one fine code in lock: df / (2 pi f0 f_L), ps."""
    return abs(step_hz) / (TWO_PI * f_osc * lock_range_hz) * 1e12


def track(params, null_codes, dead_band_ps, cycles=20000, settle=4000):
    """Weak-lock tracking about a null null_codes above code 0.

    The free-running detuning at code n is (n - null_codes) signed fine
    steps (negative: frequency falls with the code), so the null lies between
    codes when null_codes has a fraction. Returns a dict:
    timing record (ps, one point a reference cycle after settle), codes
    visited, slips (reference periods without exactly 16 cycles) and
    rms wander about the mean (ps).
    """
    f_ref = params["reference"]["f_mhz"] * 1e6
    multiply = params["reference"]["multiply"]
    step_hz = params["tank"]["fine_step_mhz"] * 1e6
    weak = params["injection"].get("weak_lock_range_mhz", params["injection"]["lock_range_mhz"])
    offset_ps = params["elflop"].get("weak_offset_ps", params["elflop"]["offset_ps"])
    logic = params["logic"]
    agree_cycles = logic["locked_agree"] * logic["reference_per_logic"]

    weak_params = parameters.with_changes(params, {"injection": {"lock_range_mhz": weak}})
    plant = Plant(weak_params, f_ref)
    plant.injecting = True
    code = int(math.floor(null_codes))
    detuning = lambda n: (n - null_codes) * step_hz               # noqa: E731
    plant.held_frequency = multiply * f_ref + detuning(code)
    plant.theta = 0.0

    record, codes, slips = [], set(), 0
    agree, last = 0, 0
    for k in range(cycles):
        before = plant.cycles()
        plant.step()
        if round(plant.cycles() - before) != multiply or abs(plant.theta) > math.pi / 2:
            slips += 1
        timing = plant.timing_ps() - offset_ps
        decision = 1 if timing > dead_band_ps else (-1 if timing < -dead_band_ps else 0)
        agree = agree + 1 if decision and decision == last else (1 if decision else 0)
        last = decision
        if decision and agree >= agree_cycles:
            # early (ahead): lower the frequency; a code lowers it by -step_hz
            code += decision if step_hz < 0 else -decision
            plant.held_frequency = multiply * f_ref + detuning(code)
            agree = 0
        if k >= settle:
            record.append(timing + offset_ps)
            codes.add(code)
    values = np.array(record)
    return {"timing_ps": values, "codes": sorted(codes), "slips": slips,
            "wander_ps": float(np.sqrt(np.mean((values - values.mean()) ** 2)))}


def worst_wander(params, dead_band_ps, positions=(0.0, 0.1, 0.2, 0.3, 0.4, 0.5)):
    """Largest rms wander over the null's place between two codes, ps."""
    results = [track(params, 10 + p, dead_band_ps) for p in positions]
    return max(results, key=lambda r: r["wander_ps"]), results
