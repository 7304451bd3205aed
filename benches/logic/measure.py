# =============================================================================
# measure.py                     lock time, turn-on detuning and the null
# =============================================================================
#
# A trace is one sample a logic cycle: times in seconds, strictly rising,
# and flags of 0 or 1. A garbled trace raises TraceError.

import math


class TraceError(ValueError):
    pass


def _checked(times, *columns):
    times = list(times)
    columns = [list(column) for column in columns]
    if not times:
        raise TraceError("empty trace")
    for column in columns:
        if len(column) != len(times):
            raise TraceError("trace columns differ in length")
    for value in times:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TraceError(f"time {value!r} is not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TraceError("trace times do not rise")
    return times, columns


def _flags(column, name):
    for value in column:
        if value not in (0, 1) or isinstance(value, float):
            raise TraceError(f"{name} holds {value!r}, not 0 or 1")


def rises(times, flag, name="flag"):
    """Times at which the flag goes from 0 to 1 (a first sample of 1 is not a rise)."""
    times, (flag,) = _checked(times, flag)
    _flags(flag, name)
    return [time for time, before, now in zip(times[1:], flag, flag[1:]) if now and not before]


def lock_time_us(times, lock, start=0.0):
    """Time from start to the first rise of lock after it, us; None if lock never rises."""
    for time in rises(times, lock, "lock"):
        if time >= start:
            return (time - start) * 1e6
    return None


def turn_on_detuning_mhz(times, inj_en, detuning_hz):
    """Detuning in force at each turn-on of injection, MHz."""
    times, (inj_en, detuning_hz) = _checked(times, inj_en, detuning_hz)
    _flags(inj_en, "inj_en")
    for value in detuning_hz:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TraceError(f"detuning {value!r} is not a finite number")
    return [now_hz * 1e-6 for before, now, now_hz in zip(inj_en, inj_en[1:], detuning_hz[1:])
            if now and not before]


def turn_on_over(detunings_mhz, lock_range_mhz, fraction=0.8):
    """Turn-on detunings whose magnitude passes fraction of the lock range, MHz.

    No turn-on at all is a TraceError: the run never reached acquire.
    """
    for value in (lock_range_mhz, fraction):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise TraceError(f"{value!r} is not a positive number")
    values = list(detunings_mhz)
    if not values:
        raise TraceError("no turn-on of injection")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TraceError(f"detuning {value!r} is not a finite number")
    limit = fraction * lock_range_mhz
    return [value for value in values if abs(value) > limit]


def worst(values):
    """The value of largest magnitude, its sign kept; the first of equal ones."""
    values = list(values)
    if not values:
        raise TraceError("no values to take the worst of")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TraceError(f"{value!r} is not a finite number")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


# ---- the locked-mode null ----------------------------------------------------------
TWO_PI = 2.0 * math.pi


def held_detuning_hz(kick, gain, period_s, f_osc_hz, timing_ps):
    """Detuning whose steady weak lock puts the phase read at timing_ps, Hz.

    Each reference cycle drifts the phase by d = 2 pi detuning T_ref, then
    kicks it by kick(phase); the phase read is the one after the kick, theta,
    so a steady lock holds kick(theta + d) = d. Solved by bisection over the
    lock range, gain / (2 pi T_ref), on the stable side (a phase within a
    quarter period). Positive timing is early: a fast tank.
    """
    for value in (gain, period_s, f_osc_hz, timing_ps):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TraceError(f"{value!r} is not a finite number")
    if not (0.0 < gain < 1.0 and period_s > 0.0 and f_osc_hz > 0.0):
        raise TraceError("gain must lie in (0, 1), period and frequency above 0")
    theta = TWO_PI * f_osc_hz * timing_ps * 1e-12
    if abs(theta) >= math.pi / 2:
        raise TraceError(f"{timing_ps:.3f} ps lies past a quarter period: no stable lock")

    def residual(detuning):
        drift = TWO_PI * detuning * period_s
        return kick(theta + drift) - drift

    limit = 0.999 * gain / (TWO_PI * period_s)
    low, high = -limit, limit
    if residual(low) * residual(high) > 0:
        raise TraceError(f"no steady lock reads {timing_ps:.3f} ps")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if residual(low) * residual(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fractional_code(frequencies_hz, wanted_hz):
    """Code, between whole codes, where a falling curve meets wanted_hz;
    None when it lies outside the curve."""
    values = list(frequencies_hz)
    if len(values) < 2:
        raise TraceError("a curve needs two codes")
    for value in values + [wanted_hz]:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise TraceError(f"{value!r} is not a finite number")
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise TraceError("the curve does not fall with the code")
    for code, (high, low) in enumerate(zip(values, values[1:])):
        if high >= wanted_hz >= low:
            return code + (high - wanted_hz) / (high - low)
    return None

