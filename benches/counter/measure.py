# =============================================================================
# measure.py                     counter bench: windows, counts and ratios
# =============================================================================
"""Measurements on the counter deck's wrdata record.

Columns (header line of names, one time column first): osc (div8buf's
differential output), d0 d1 d2 (div8's stages, differential), gate, cnt_clr, div_en, clk_lg, c0 ... c12, nbias.

A window is one high pulse of the re-timed gate. Its count is read at the
logic clock's last rising edge before cnt_clr rises again, as the logic reads
it. The expected count is the oscillator's cycles in exactly W reference
periods, f_osc W T_ref; the reading may be the floor or one above or below.
Each stage's division ratio is judged from its toggles inside the window:
div8buf's output edges feed stage 0, and every later stage makes half its
input's toggles, to within one."""

import math

import numpy as np

COLUMNS = ["osc", "d0", "d1", "d2", "gate", "cnt_clr", "div_en", "clk_lg"] + [f"c{k}" for k in range(13)] + ["nbias"]
T_REF   = 1.25e-9
STAGES  = ["div8buf", "d0", "d1", "d2"] + [f"c{k}" for k in range(3, 13)]


class MeasureError(RuntimeError):
    pass


def load(path):
    """Read a wrdata file with a header line; return {name: array}."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header line of names")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    if rows.shape[1] != len(names) or rows.shape[0] < 100:
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not numbers")
    data = {name: rows[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return data


def crossings(time, value, level, rising):
    """Times where value crosses level (rising or falling), interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, instant, vdig):
    """Logic level at an instant; a value near mid-rail is no level."""
    v = float(np.interp(instant, time, value))
    if v > 0.7 * vdig:
        return 1
    if v < 0.3 * vdig:
        return 0
    raise MeasureError(f"undecided logic level {v:.3f} V at {instant * 1e9:.3f} ns")


def decode(bits):
    """count[12:0] from the list of bits c0 ... c12 (c0 the LSB)."""
    if len(bits) != 13 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"bad bit list {bits}")
    return sum(bit << k for k, bit in enumerate(bits))


def toggles(time, value, start, stop, level):
    """Transitions of a signal, both ways, between two instants."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    return len(crossings(t, v, level, True)) + len(crossings(t, v, level, False))


def windows(data, vdig):
    """(open, close, read) instants of every window in the record."""
    time, half = data["time"], vdig / 2
    opens = crossings(time, data["gate"], half, True)
    closes = crossings(time, data["gate"], half, False)
    clears = crossings(time, data["cnt_clr"], half, True)
    clock = crossings(time, data["clk_lg"], half, True)
    result = []
    for start in opens:
        later = closes[closes > start]
        if not len(later):
            raise MeasureError(f"window opened at {start * 1e9:.3f} ns never closes")
        stop = later[0]
        clear = clears[clears > stop]
        if not len(clear):
            raise MeasureError(f"window closed at {stop * 1e9:.3f} ns is never read")
        edges = clock[(clock > stop) & (clock < clear[0])]
        if not len(edges):
            raise MeasureError(f"no logic clock edge between window close and clear")
        result.append((start, stop, edges[-1] - 50e-12))
    if not result:
        raise MeasureError("no count window in the record")
    return result


def window_figures(data, f_osc, w_ref, vdig):
    """One dict a window: count, expected, error, length, stage toggles."""
    time = data["time"]
    figures = []
    for number, (start, stop, read) in enumerate(windows(data, vdig)):
        bits = [level_at(time, data[f"c{k}"], read, vdig) for k in range(13)]
        count = decode(bits)
        expected = f_osc * w_ref * T_REF
        # div8buf's output edges, then the toggles of div8's CML stages and
        # of the counter's bits, open to read (the taps c0 to c2 are read
        # only statically: c0's converter does not follow 6.4 GHz)
        inside = (time >= start) & (time <= read)
        counts = [len(crossings(time[inside], data["osc"][inside], 0.0, True))]
        counts += [toggles(time, data[f"d{k}"], start, read, 0.0) for k in range(3)]
        counts += [toggles(time, data[f"c{k}"], start, read, vdig / 2) for k in range(3, 13)]
        ratio_faults = []
        for k in range(1, len(counts)):
            want = counts[k - 1] if k == 1 else counts[k - 1] / 2
            if abs(counts[k] - want) > 1:
                ratio_faults.append(STAGES[k])
        figures.append({
            "window": number + 1,
            "count": count,
            "expected": expected,
            "error": count - expected,
            "length_cycles": (stop - start) / T_REF,
            "toggles": counts,
            "ratio_faults": ratio_faults,
        })
    return figures


def idle_undecided(data, vdig):
    """Count bits at no logic level 1 ns before the divider turns on."""
    time = data["time"]
    enables = crossings(time, data["div_en"], vdig / 2, True)
    if not len(enables):
        raise MeasureError("div_en never rises")
    instant = enables[0] - 1e-9
    values = [float(np.interp(instant, time, data[f"c{k}"])) for k in range(13)]
    return sum(1 for v in values if 0.3 * vdig <= v <= 0.7 * vdig)


def worst(values):
    """Largest absolute value, in either order of the list."""
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(abs(value) for value in values)


def judge(figures, w_ref):
    """Raise unless every window is W long and every stage divides."""
    for item in figures:
        if abs(item["length_cycles"] - w_ref) > 0.1:
            raise MeasureError(f"window {item['window']} is {item['length_cycles']:.3f} cycles, not {w_ref}")
    return [item for item in figures if item["ratio_faults"]]
