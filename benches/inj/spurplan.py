# =============================================================================
# spurplan.py                    held codes and spur sides under drift
# =============================================================================
#
# Locked mode steps no code while early and late disagree, so under drift it
# may hold any fine code whose weak lock phase lies in elflop's weak dead
# band. The row's case is one step outward from the outermost of them, on
# either side. Every phase here is a tank rising crossing less the pulse
# centre (s); a tank faster than 16 f_ref leads:
#
#   lock phase at detuning df:   e(df) = null - asin(df / f_L) / (2 pi f0)
#
#   lock_phase()    asin term of one detuning
#   weak_null()     null from a settled phase at a known detuning
#   current_null()  null from the injected current's phase against the swing
#                   (Adler: no quadrature current at the null), any phase
#   detunings()     detuning per code through free runs at three codes or more
#   held_codes()    codes whose lock phase lies between the turn phases
#   plan_sides()    the two sides, their detunings, predicted lock phases,
#                   and whether each lies inside the lock range
#   lock_from_phase()  f_L from a settled phase and the null (cross-check)
#   reference_shift()  reference delay that puts a probe's first pulse at a
#                   wanted phase
#
# Garbled input (no codes, f_L not positive, turns not finite) raises
# PlanError: a plan that cannot be made never reads as a pass.

import math

F_REF  = 800e6
F0     = 16 * F_REF
T_OSC  = 1 / F0


REACH  = 16            # codes a parabola is carried past its free runs


class PlanError(ValueError):
    pass


def lock_phase(detuning, f_lock):
    """Lock phase against the null (s) at a detuning (Hz): negative when fast."""
    if not (f_lock > 0 and math.isfinite(detuning)):
        raise PlanError(f"f_L {f_lock} or detuning {detuning} not usable")
    ratio = detuning / f_lock
    if abs(ratio) >= 1:
        raise PlanError(f"detuning {detuning / 1e6:.3f} MHz outside f_L "
                        f"{f_lock / 1e6:.3f} MHz: no lock")
    return -math.asin(ratio) / (2 * math.pi * F0)


def weak_null(settled, detuning, f_lock):
    """Null (s) from a settled lock phase at a detuning: settled less its lock phase."""
    return settled - lock_phase(detuning, f_lock)


def current_null(error, current_phase):
    """Null (s) from a run's phase error and its f0 current's angle to the swing.

    The current has no quadrature part at the null (angle 0 or pi, the
    nearer taken); a later tank crossing turns the angle up by 2 pi f0 per
    second of error. Returns (null, reference angle).
    """
    if not (math.isfinite(error) and math.isfinite(current_phase)):
        raise PlanError("error or angle not finite")
    reference = 0.0 if math.cos(current_phase) >= 0 else math.pi
    turn = (current_phase - reference + math.pi) % (2 * math.pi) - math.pi
    return error - turn / (2 * math.pi * F0), reference


def detunings(points, codes, target=F0):
    """Detuning (Hz) at each code from free frequencies {fine code: Hz}.

    A parabola through three codes or more (a line through two); the codes
    asked for must lie within the span of the runs plus REACH codes.
    """
    if len(points) < 2:
        raise PlanError("fewer than two free runs")
    fine = sorted(points)
    if not all(math.isfinite(points[c]) and points[c] > 0 for c in fine):
        raise PlanError("a free frequency is not a positive number")
    order = 2 if len(fine) >= 3 else 1
    x = [float(c) for c in fine]
    y = [points[c] for c in fine]
    coeffs = _polyfit(x, y, order)
    out = {}
    for code in codes:
        if not fine[0] - REACH <= code <= fine[-1] + REACH:
            raise PlanError(f"code {code} outside the free runs' span {fine[0]} to {fine[-1]}")
        value = sum(c * code ** k for k, c in enumerate(coeffs))
        out[code] = float(points[code] - target if code in points else value - target)
    return out


def _polyfit(x, y, order):
    """Least-squares polynomial, coefficients lowest order first."""
    import numpy as np
    return list(np.polynomial.polynomial.polyfit(np.array(x), np.array(y), order))


def lock_from_phase(settled, null, detuning):
    """f_L from one settled phase against the null: df / sin(2 pi f0 (null - e))."""
    angle = 2 * math.pi * F0 * (null - settled)
    if abs(angle) < 1e-6 or abs(angle) >= math.pi / 2:
        raise PlanError(f"settled phase {1e12 * (settled - null):.3f} ps from the null "
                        "gives no f_L")
    value = detuning / math.sin(angle)
    if value <= 0:
        raise PlanError(f"settled phase {1e12 * (settled - null):.3f} ps from the null has "
                        f"the wrong sign for {detuning / 1e6:.3f} MHz of detuning")
    return value


def held_codes(detunings, f_lock, null, turns):
    """Codes locked mode may hold: lock phase between the two turn phases.

    detunings: {fine code: free frequency less 16 f_ref (Hz)}; turns: the
    early and late turn phases (s), either order. Codes outside the lock
    range are never held. If no code's lock phase lies in the band (a band
    narrower than one code's move), the two codes whose lock phases bracket
    it are held (locked mode alternates between them). Returns (codes, phases)
    with phases {code: lock phase (s)} of every code inside the lock range.
    """
    if not detunings:
        raise PlanError("no codes")
    if len(turns) != 2 or not all(math.isfinite(t) for t in turns):
        raise PlanError(f"turn phases {turns} not two finite values")
    if not (f_lock > 0 and math.isfinite(null)):
        raise PlanError("f_L or null not usable")
    low, high = min(turns), max(turns)
    phases = {}
    for code, df in detunings.items():
        if abs(df) < f_lock:
            phases[code] = null + lock_phase(df, f_lock)
    if not phases:
        raise PlanError("no code lies inside the lock range")
    held = sorted(c for c, e in phases.items() if low <= e <= high)
    if held:
        return held, phases
    ordered = sorted(phases)
    for a, b in zip(ordered, ordered[1:]):
        if b == a + 1 and min(phases[a], phases[b]) < low and max(phases[a], phases[b]) > high:
            return [a, b], phases
    raise PlanError(f"no code's lock phase lies in or brackets the dead band "
                    f"{1e12 * low:.2f} to {1e12 * high:.2f} ps (lock phases "
                    f"{1e12 * min(phases.values()):.2f} to {1e12 * max(phases.values()):.2f} ps)")


def plan_sides(detunings, f_lock, null, turns):
    """The two spur sides, one step outward from the outermost held codes.

    Returns dict held (codes), sides: [{code, detuning, locks, phase}] for
    the side below the lowest held code and above the highest; phase is the
    predicted lock phase (s), None where the side has no lock (|df| >= f_L),
    which fails the row. Both side codes must be in detunings.
    """
    held, _ = held_codes(detunings, f_lock, null, turns)
    sides = []
    for code in (held[0] - 1, held[-1] + 1):
        if code not in detunings:
            raise PlanError(f"no detuning for side code {code}")
        df = detunings[code]
        locks = abs(df) < f_lock
        sides.append({"code": code, "detuning": float(df), "locks": bool(locks),
                      "phase": null + lock_phase(df, f_lock) if locks else None})
    return {"held": held, "sides": sides}


def reference_shift(first_error, wanted):
    """Reference delay, 0 to one tank period, taking a first pulse's error to wanted."""
    if not (math.isfinite(first_error) and math.isfinite(wanted)):
        raise PlanError("phase not finite")
    return (first_error - wanted) % T_OSC
