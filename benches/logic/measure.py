# =============================================================================
# measure.py                     lock time and turn-on detuning from traces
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
