# =============================================================================
# plant.py                     oscillator phase per reference cycle
# =============================================================================
#
#   theta[k+1] = theta[k] + 2 pi (f_free(c) - N f_ref) T_ref - PRC(theta[k]) + w[k]
#
# theta is the oscillator's phase against N times the reference, in radians
# of the oscillator, sampled at the injection instants. A positive theta means
# the oscillator is ahead. A larger bank code adds capacitance and lowers the
# frequency. w[k] is the oscillator's own phase diffusion over one reference
# period, a seeded random walk.

import math

import numpy as np

TWO_PI = 2.0 * math.pi


def wrap(theta):
    """Phase folded into (-pi, pi]."""
    return theta - TWO_PI * math.ceil((theta - math.pi) / TWO_PI)


# ---- tuning curve -----------------------------------------------------------
class TuningCurve:
    """f_free(coarse, fine) in Hz, from the tank or from a measured table.

    The fine code is the number of units on, 0 to fine_units inclusive.
    """

    def __init__(self, tank):
        self.coarse_codes = 1 << tank["coarse_bits"]
        self.fine_codes = tank["fine_units"]
        coarse = np.arange(self.coarse_codes)[:, None]
        fine = np.arange(self.fine_codes + 1)[None, :]

        if "table_f_ghz" in tank:
            # measured: f at a few fine codes per coarse code, linear between
            points = np.array(tank.get("table_fine_codes", []))
            rows = np.array(tank["table_f_ghz"])
            if rows.shape != (self.coarse_codes, len(points)):
                raise ValueError("tuning table is not coarse codes by fine points")
            if np.any(np.diff(points) <= 0):
                raise ValueError("tuning table fine codes do not rise")
            # beyond the last measured point, the last segment's slope
            codes = np.arange(self.fine_codes + 1)
            table = []
            for row in rows:
                values = np.interp(codes, points, row)
                if len(points) >= 2:
                    slope = (row[-1] - row[-2]) / (points[-1] - points[-2])
                    beyond = codes > points[-1]
                    values[beyond] = row[-1] + slope * (codes[beyond] - points[-1])
                table.append(values)
            self.table = np.array(table) * 1e9
        else:
            # model: one side of the coil against the tank capacitance
            capacitance = tank["cap_scale"] * 1e-15 * (tank["fixed_ff"]
                                                        + coarse * tank["coarse_lsb_ff"]
                                                        + fine * tank["fine_unit_ff"])
            inductance = tank["inductance_nh"] * 1e-9
            self.table = 1.0 / (TWO_PI * np.sqrt(inductance * capacitance))

        if np.any(np.diff(self.table, axis=0) >= 0) or np.any(np.diff(self.table, axis=1) >= 0):
            raise ValueError("tuning table must fall with each code")

    def __call__(self, coarse, fine):
        return float(self.table[coarse, fine])

    def band_centre(self, coarse):
        return float(self.table[coarse, self.fine_codes // 2])


# ---- phase-response curve ---------------------------------------------------
class PhaseResponse:
    """Phase kick per injected pulse, PRC(theta), in radians."""

    def __init__(self, injection, f_ref):
        if "prc_phase_rad" in injection:
            phase = np.array(injection["prc_phase_rad"])
            kick = np.array(injection.get("prc_kick_rad", []))
            if phase.shape != kick.shape:
                raise ValueError("phase-response table columns differ in length")
            order = np.argsort(phase)
            self.phase = phase[order]
            self.kick = kick[order]
            self.sine = None

            # theta is counted from the injection null: the rising zero
            # crossing of the kick nearest the table's own zero
            rising = [i for i in range(len(self.kick) - 1)
                      if self.kick[i] <= 0.0 < self.kick[i + 1]]
            if not rising:
                raise ValueError("phase-response table has no rising zero crossing")
            crossings = [self.phase[i] - self.kick[i] * (self.phase[i + 1] - self.phase[i])
                         / (self.kick[i + 1] - self.kick[i]) for i in rising]
            self.null = min(crossings, key=abs)
            self.phase = self.phase - self.null
        else:
            # Adler: a sine whose peak holds a detuning of f_L
            self.sine = TWO_PI * injection["lock_range_mhz"] * 1e6 / f_ref

    def __call__(self, theta):
        theta = wrap(theta)
        if self.sine is not None:
            return self.sine * math.sin(theta)
        return float(np.interp(theta, self.phase, self.kick, period=TWO_PI))

    def slope(self, theta=0.0, delta=1e-4):
        """dPRC/dtheta: the loop gain per reference cycle."""
        return (self(theta + delta) - self(theta - delta)) / (2.0 * delta)

    def lock_range(self, f_ref):
        """Largest detuning held, Hz: the peak kick over 2 pi T_ref."""
        grid = np.linspace(-math.pi, math.pi, 721)
        peak = max(abs(self(t)) for t in grid)
        return peak * f_ref / TWO_PI


# ---- plant ------------------------------------------------------------------
class Plant:
    def __init__(self, params, f_ref, rng=None, diffusion=None):
        self.curve = TuningCurve(params["tank"])
        self.prc = PhaseResponse(params["injection"], params["reference"]["f_mhz"] * 1e6)
        self.multiply = params["reference"]["multiply"]
        self.f_ref = f_ref
        self.period = 1.0 / f_ref
        self.turn_on_shift = params["tank"]["turn_on_shift_mhz"] * 1e6
        self.rng = rng
        self.step_sigma = math.sqrt(diffusion * self.period) if diffusion else 0.0

        self.k = 0
        self.theta = 0.0 if rng is None else rng.uniform(-math.pi, math.pi)
        self.edges = 0.0
        self.coarse = self.curve.coarse_codes // 2
        self.fine = self.curve.fine_codes // 2
        self.injecting = False
        self.held_frequency = None

    # ---- state ----------------------------------------------------------------
    def frequency(self):
        if self.held_frequency is not None:
            return self.held_frequency
        shift = self.turn_on_shift if self.injecting else 0.0
        return self.curve(self.coarse, self.fine) + shift

    def detuning(self):
        return self.frequency() - self.multiply * self.f_ref

    def cycles(self):
        """Oscillator cycles since k = 0, counted edge for edge."""
        return self.multiply * self.k + (self.theta + self.edges) / TWO_PI

    def timing_ps(self):
        """Wrapped phase as a time, ps; positive is early."""
        return wrap(self.theta) / (TWO_PI * self.frequency()) * 1e12

    # ---- one reference cycle --------------------------------------------------
    def step(self):
        drift = TWO_PI * self.detuning() * self.period
        kick = self.prc(self.theta) if self.injecting else 0.0
        noise = self.step_sigma * self.rng.standard_normal() if self.step_sigma else 0.0
        self.theta += drift - kick + noise
        self.k += 1

        # keep theta near zero; the whole turns go to the edge count
        turns = TWO_PI * round(self.theta / TWO_PI)
        self.theta -= turns
        self.edges += turns

    def advance(self, cycles):
        if self.injecting:
            for _ in range(cycles):
                self.step()
            return

        # free-running: the phase ramps, and the diffusion over n cycles is
        # one draw of n times the variance
        drift = TWO_PI * self.detuning() * self.period * cycles
        noise = self.step_sigma * math.sqrt(cycles) * self.rng.standard_normal() \
            if self.step_sigma and cycles else 0.0
        self.theta += drift + noise
        self.k += cycles
        turns = TWO_PI * round(self.theta / TWO_PI)
        self.theta -= turns
        self.edges += turns

    def shift_reference(self, seconds):
        """Reference phase step: the oscillator falls behind by N times it."""
        self.theta -= TWO_PI * self.multiply * self.f_ref * seconds


# =============================================================================
# the logic's plant: what the RTL sees from the analog blocks
# =============================================================================
# Per reference cycle, with the codes the logic drives. The logic clock is
# the reference over 8; a window gate and the decisions are taken on the
# reference edge at state 4, half a logic cycle after the clock edge.

REFMON_TIMEOUT_S = 50e-9


def pulse_gain(tau_s, period_s):
    """Per-pulse injection gain from the phase-step settling constant."""
    if not (tau_s > 0 and period_s > 0):
        raise ValueError("settling constant and period must be positive")
    return 1.0 - math.exp(-period_s / tau_s)


def gain_from_lock_range(lock_range_hz, f_ref):
    """Per-pulse gain from f_L: f_L = f_ref g / 2 pi."""
    if not (lock_range_hz > 0 and f_ref > 0):
        raise ValueError("lock range and reference must be positive")
    return TWO_PI * lock_range_hz / f_ref


def elflop(timing_ps, dead_band_ps, offset_ps, period_ps=math.inf):
    """(early, late) as 0/1 from the oscillator's timing against the null.

    The leading-edge flop turns at offset + band, the trailing-edge flop at
    offset - band; equal outputs are the dead band. Each flop reads a square
    wave of the oscillator's phase, so both turn again half a period away:
    a second band of the same width sits at the unstable point.
    """
    timing = timing_ps - offset_ps
    if math.isfinite(period_ps):
        timing -= period_ps * math.floor(timing / period_ps + 0.5)
        half = period_ps / 2.0
        early = dead_band_ps < timing < half - dead_band_ps
        late = -half + dead_band_ps < timing < -dead_band_ps
        return int(early), int(late)
    return int(timing > dead_band_ps), int(timing < -dead_band_ps)


class Strength:
    """Injection gain, injection null and elflop band for one strength.

    Times are in ps against the plant's phase zero, the strong injection
    null, positive early (a leading tank): null_ps is this strength's
    injection null, offset_ps the centre of its elflop band, dead_band_ps
    the band's half-width (negative: early and late both high across it).
    The kick is the strength's sine or phase-response curve about its own
    null.
    """

    def __init__(self, gain, dead_band_ps, offset_ps, prc=None, null_ps=0.0, f_osc_hz=12.8e9):
        if not 0.0 < gain < 1.0:
            raise ValueError(f"per-pulse gain {gain} outside (0, 1)")
        if not (math.isfinite(null_ps) and f_osc_hz > 0):
            raise ValueError("the null must be finite and the frequency positive")
        self.gain = gain
        self.dead_band_ps = dead_band_ps
        self.offset_ps = offset_ps
        self.prc = prc
        self.null_ps = null_ps
        self.f_osc_hz = f_osc_hz
        self.null_rad = TWO_PI * f_osc_hz * null_ps * 1e-12

    def at(self, f_osc_hz):
        """The same strength with its null as a phase at another frequency."""
        return Strength(self.gain, self.dead_band_ps, self.offset_ps, self.prc, self.null_ps,
                        f_osc_hz)

    def kick(self, theta):
        theta = theta - self.null_rad
        if self.prc is not None:
            return self.prc(theta)
        return self.gain * math.sin(theta)


class Amplitude:
    """Tank swing a side against the amp code, and ampdet's threshold."""

    def __init__(self, volts, threshold_v):
        if len(volts) != 8 or any(b <= a for a, b in zip(volts, volts[1:])):
            raise ValueError("amplitude needs 8 values rising with the code")
        self.volts = list(volts)
        self.threshold_v = threshold_v

    def high(self, code):
        return int(self.volts[code] > self.threshold_v)


class PlantSettings:
    """The plant of one corner. turn_on_shift_hz moves the tank from search
    loading to its frequency under strong injection at the same code;
    weak_step_hz is the weak strength's free-running frequency less the
    strong one's at the same code."""

    def __init__(self, curve, multiply, f_ref, strong, weak, amplitude,
                 turn_on_shift_hz=0.0, sources=None, weak_step_hz=0.0):
        self.curve = curve
        self.multiply = multiply
        self.f_ref = f_ref
        self.strong = strong
        self.weak = weak
        self.amplitude = amplitude
        self.turn_on_shift_hz = turn_on_shift_hz
        self.weak_step_hz = weak_step_hz
        self.sources = sources or {}

    def injected_shift_hz(self, weak):
        """Tank frequency under injection less the search-loading curve."""
        return self.turn_on_shift_hz + (self.weak_step_hz if weak else 0.0)


# Leaves of the parameter file the plant needs beside the required schema:
# the weak strength, both nulls and the weak step, each measured.
PLANT_LEAVES = (("tank", "weak_step_mhz"), ("injection", "weak_lock_range_mhz"),
                ("injection", "null_delay_ps"), ("injection", "weak_null_delay_ps"),
                ("elflop", "weak_dead_band_ps"), ("elflop", "weak_offset_ps"))


def plant_settings(params, amplitude):
    """Plant settings from checked model parameters (model.params).

    The strong strength: injection.lock_range_mhz, elflop.dead_band_ps and
    offset_ps (band centre against the strong null, positive early). The
    weak one: injection.weak_lock_range_mhz, elflop.weak_dead_band_ps and
    weak_offset_ps (against the weak null). The nulls: injection.null_delay_ps
    and weak_null_delay_ps, tank crossing after the reference edge at each
    null. tank.weak_step_mhz: the weak strength's tank frequency less the
    strong one's at the same code. A file without any of these is a
    ValueError: the plant is not built on a guessed strength.
    """
    missing = [f"{section}.{key}" for section, key in PLANT_LEAVES
               if key not in params.get(section, {})]
    if missing:
        raise ValueError(f"parameters of corner {params.get('corner')}: no {', '.join(missing)}"
                         " (the weak strength, the nulls and the weak step are measured by "
                         "make plant; the plant cannot be built without them)")
    f_ref = params["reference"]["f_mhz"] * 1e6
    f_osc = params["reference"]["multiply"] * f_ref
    injection, flop, tank = params["injection"], params["elflop"], params["tank"]
    sources = params["sources"]

    strong_gain = gain_from_lock_range(injection["lock_range_mhz"] * 1e6, f_ref)
    prc = PhaseResponse(injection, f_ref) if "prc_phase_rad" in injection else None
    strong = Strength(strong_gain, flop["dead_band_ps"], flop["offset_ps"], prc, 0.0, f_osc)

    # the weak null in the plant's frame: positive early, against the strong
    # null, the gap taken within half a tank period
    period_ps = 1e12 / f_osc
    gap = injection["weak_null_delay_ps"] - injection["null_delay_ps"]
    weak_null = -((gap + period_ps / 2) % period_ps - period_ps / 2)
    weak_gain = gain_from_lock_range(injection["weak_lock_range_mhz"] * 1e6, f_ref)
    weak_prc = None
    if prc is not None:
        scale = weak_gain / strong_gain
        weak_prc = lambda theta: scale * prc(theta)                       # noqa: E731
    weak = Strength(weak_gain, flop["weak_dead_band_ps"], flop["weak_offset_ps"] + weak_null,
                    weak_prc, weak_null, f_osc)

    def named(*leaves):
        return "; ".join(sorted({sources[section][key] for section, key in leaves}))
    kept = {
        "strong": named(("injection", "lock_range_mhz"), ("elflop", "dead_band_ps"),
                        ("elflop", "offset_ps"), ("injection", "null_delay_ps")),
        "weak": named(("injection", "weak_lock_range_mhz"), ("elflop", "weak_dead_band_ps"),
                      ("elflop", "weak_offset_ps"), ("injection", "weak_null_delay_ps")),
        "weak_step": named(("tank", "weak_step_mhz")),
    }
    return PlantSettings(TuningCurve(tank), params["reference"]["multiply"], f_ref, strong,
                         weak, amplitude, tank["turn_on_shift_mhz"] * 1e6, kept,
                         tank["weak_step_mhz"] * 1e6)


class Controls:
    """The logic's outputs for one logic cycle."""

    __slots__ = ("coarse", "fine", "inj_en", "inj_weak", "cnt_gate", "cnt_clr", "div_en", "amp")

    def __init__(self, coarse=0, fine=0, inj_en=0, inj_weak=0, cnt_gate=0, cnt_clr=1,
                 div_en=0, amp=0):
        self.coarse, self.fine = coarse, fine
        self.inj_en, self.inj_weak = inj_en, inj_weak
        self.cnt_gate, self.cnt_clr, self.div_en = cnt_gate, cnt_clr, div_en
        self.amp = amp


class LoopPlant:
    """Oscillator, injection, elflop, counter and ampdet around the logic.

    theta is the oscillator's phase against N times the reference at the
    injection instants, radians, positive when the oscillator is ahead.
    """

    COUNT_MASK = (1 << 13) - 1

    def __init__(self, settings, f_ref, count_error=0, theta=0.0):
        self.settings = settings
        self.curve = settings.curve
        self.multiply = settings.multiply
        self.count_error = count_error
        self.set_reference(f_ref)

        self.k = 0
        self.theta = theta
        self.turns = 0
        self.slips = 0
        self.shift_hz = 0.0
        self.codes = None
        self.free_hz = 0.0
        self.injecting = False
        self.strength = self.strong
        self.amp_code = 0

        self.window_open = False
        self.count_value = 0
        self.count_mark = 0.0
        self.counted = False

    # ---- reference and tank ------------------------------------------------------
    def set_reference(self, f_ref):
        self.f_ref = f_ref
        self.period = 1.0 / f_ref
        self.target_hz = self.multiply * f_ref
        # each strength's null as a phase of the oscillator locked to this reference
        weak = getattr(self, "strength", None) is getattr(self, "weak", False)
        self.strong = self.settings.strong.at(self.target_hz)
        self.weak = self.settings.weak.at(self.target_hz)
        if hasattr(self, "strength"):
            self.strength = self.weak if weak else self.strong

    def frequency(self):
        """The tank as it runs: the curve (search loading), moved under
        injection to the strength's own free-running frequency."""
        shift = self.settings.injected_shift_hz(self.strength is self.weak) \
            if self.injecting else 0.0
        return self.free_hz + self.shift_hz + shift

    def detuning_hz(self):
        return self.frequency() - self.target_hz

    def cycles(self):
        """Oscillator cycles since the plant started."""
        return self.multiply * self.k + self.turns + self.theta / TWO_PI

    def timing_ps(self, theta=None):
        theta = self.theta if theta is None else theta
        return wrap(theta) / (TWO_PI * self.frequency()) * 1e12

    def apply(self, controls):
        codes = (controls.coarse, controls.fine)
        if codes != self.codes:
            self.codes = codes
            self.free_hz = self.curve(*codes)
        self.injecting = bool(controls.inj_en)
        self.strength = self.weak if controls.inj_weak else self.strong

    # ---- one reference cycle ---------------------------------------------------------
    def reference_cycle(self):
        theta = self.theta + TWO_PI * (self.frequency() - self.target_hz) * self.period
        if self.injecting:
            theta -= self.strength.kick(theta)
        if not -math.pi < theta <= math.pi:
            whole = math.floor((theta + math.pi) / TWO_PI)
            theta -= TWO_PI * whole
            self.turns += whole
            if self.injecting:
                self.slips += abs(whole)
        self.theta = theta
        self.k += 1

    def free_run(self, seconds):
        """The reference stopped: no pulses, the oscillator runs on."""
        cycles = self.frequency() * seconds
        whole = math.floor(cycles)
        self.turns += whole
        self.theta += TWO_PI * (cycles - whole)
        if self.theta > math.pi:
            self.theta -= TWO_PI
            self.turns += 1

    # ---- counter -----------------------------------------------------------------------
    def _count_to_now(self, div_en):
        now = self.cycles()
        if div_en:
            self.count_value += math.floor(now) - math.floor(self.count_mark)
        self.count_mark = now

    def count_reading(self, div_en):
        if not self.counted:
            value = 0
        else:
            value = (self.count_value + self.count_error) & self.COUNT_MASK
        if not div_en:
            value &= ~7
        return value

    # ---- one logic cycle -------------------------------------------------------------
    def logic_cycle(self, controls):
        """Eight reference cycles with the logic's outputs from its last edge.

        Returns early, late, count and amp_hi as the logic samples them at
        its next edge.
        """
        self.apply(controls)
        if controls.cnt_clr:
            self.window_open = False
            self.counted = False
            self.count_value = 0

        for _ in range(3):
            self.reference_cycle()
        pulse_theta = self.theta
        self.reference_cycle()

        # state-4 edge: the gate and the decisions are re-timed here
        if self.window_open:
            self._count_to_now(controls.div_en)
            if not controls.cnt_gate:
                self.window_open = False
        elif controls.cnt_gate and not controls.cnt_clr:
            self.window_open = True
            self.counted = True
            self.count_mark = self.cycles()
        strength = self.strength
        early, late = elflop(self.timing_ps(pulse_theta), strength.dead_band_ps,
                             strength.offset_ps, 1e12 / self.frequency())

        for _ in range(4):
            self.reference_cycle()
        if self.window_open:
            self._count_to_now(controls.div_en)

        # ampdet evaluated at the clock edge that began this cycle, on the
        # swing the previous code had set up
        amp_hi = self.settings.amplitude.high(self.amp_code)
        self.amp_code = controls.amp
        return early, late, self.count_reading(controls.div_en), amp_hi
