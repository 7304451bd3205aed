# =============================================================================
# divmeas.py                crossing, duty and quadrature measurements
# =============================================================================
"""Edge measurements on sampled waveforms from the divider and lane benches."""

import math
import sys

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


# ---- input --------------------------------------------------------------------

def read_columns(path):
    """Read an ngspice wrdata file: pairs of (time, value) columns.

    Returns the time axis and a list of value columns. Every pair must share
    one time axis; a short, ragged or non-numeric line fails.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not numeric") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if width < 2 or width % 2:
        raise MeasureError(f"{path}: {width} columns, expected time/value pairs")
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: ragged rows")
    data = np.array(rows)
    time = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path}: time columns differ")
    return time, [data[:, column] for column in range(1, width, 2)]


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if time.size < 3:
        raise MeasureError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, value


# ---- crossings ----------------------------------------------------------------

def crossings(time, value, level=0.0, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    time, value = _check(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(time, value, level=0.0, minimum_cycles=3):
    """Mean period from rising crossings."""
    rises = crossings(time, value, level, "rise")
    if rises.size < minimum_cycles + 1:
        raise MeasureError(f"only {rises.size} rising crossings")
    return (rises[-1] - rises[0]) / (rises.size - 1)


# ---- duty cycle ---------------------------------------------------------------

def duty_cycle(time, value, level=None, minimum_cycles=3):
    """High time in percent of the period, over whole cycles.

    The default level is the midpoint of the waveform's extremes.
    """
    time, value = _check(time, value)
    if level is None:
        level = 0.5 * (value.max() + value.min())
    if value.max() - value.min() <= 0:
        raise MeasureError("flat waveform")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < minimum_cycles + 1:
        raise MeasureError(f"only {rises.size} rising crossings")
    start, stop = rises[0], rises[-1]
    inside = falls[(falls > start) & (falls < stop)]
    if inside.size != rises.size - 1:
        raise MeasureError("rising and falling crossings do not alternate")
    high = np.sum(inside - rises[:-1])
    return 100.0 * high / (stop - start)


# ---- quadrature ----------------------------------------------------------------

def quadrature_error(time, in_phase, quadrature, minimum_cycles=3):
    """Signed error in degrees of Q lagging I by 90 degrees.

    Both edges count: each I crossing is paired with the next Q crossing of
    the same direction, and the mean lag is compared with a quarter period.
    A Q that leads I reads near +180 degrees, not near zero.
    """
    time, in_phase = _check(time, in_phase)
    _, quadrature = _check(time, quadrature)
    cycle = period(time, in_phase, 0.0, minimum_cycles)
    lags = []
    for edge in ("rise", "fall"):
        i_edges = crossings(time, in_phase, 0.0, edge)
        q_edges = crossings(time, quadrature, 0.0, edge)
        for t_i in i_edges:
            later = q_edges[q_edges > t_i]
            if later.size:
                lags.append(later[0] - t_i)
    if len(lags) < 2 * minimum_cycles:
        raise MeasureError(f"only {len(lags)} I-to-Q pairs")
    return 360.0 * np.mean(lags) / cycle - 90.0


def quadrature_edges(time, in_phase, quadrature, start=None, stop=None, minimum_cycles=3):
    """The four quarter periods between the differential crossings, degrees.

    The edges must come in the order I rise, Q rise, I fall, Q fall (Q lags
    I); each interval is taken from its starting edge to the next edge,
    averaged over the whole cycles of the window (first to last I rise) and
    scaled by I's mean period over them. Returns
    {"i_rise": a, "q_rise": b, "i_fall": c, "q_fall": d}, which sum to 360.
    """
    time, in_phase = _check(time, in_phase)
    _, quadrature = _check(time, quadrature)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    kinds = ("i_rise", "q_rise", "i_fall", "q_fall")
    edges = []
    for kind, wave, edge in zip(kinds, (in_phase, quadrature, in_phase, quadrature),
                                ("rise", "rise", "fall", "fall")):
        found = crossings(time, wave, 0.0, edge)
        edges += [(t, kind) for t in found[(found >= start) & (found <= stop)]]
    edges.sort()
    # whole cycles only: from the first I rise to the last
    rise_times = [t for t, kind in edges if kind == "i_rise"]
    if len(rise_times) < 2:
        raise MeasureError(f"only {len(rise_times)} I rises in the window")
    edges = [(t, kind) for t, kind in edges if rise_times[0] <= t <= rise_times[-1]]
    if len(edges) < 4 * minimum_cycles + 1:
        raise MeasureError(f"only {len(edges)} edges in the window")
    order = [kinds.index(kind) for _, kind in edges]
    for before, after in zip(order, order[1:]):
        if after != (before + 1) % 4:
            raise MeasureError(f"{kinds[before]} followed by {kinds[after]}: "
                               "not I rise, Q rise, I fall, Q fall")
    rises = np.array([t for t, kind in edges if kind == "i_rise"])
    if rises.size < minimum_cycles + 1:
        raise MeasureError(f"only {rises.size} I rises in the window")
    cycle = (rises[-1] - rises[0]) / (rises.size - 1)
    spans = {kind: [] for kind in kinds}
    for (t0, kind), (t1, _) in zip(edges, edges[1:]):
        spans[kind].append(t1 - t0)
    return {kind: 360.0 * float(np.mean(spans[kind])) / cycle for kind in kinds}


def quadrature_worst(quarters):
    """(edge, |error|) of the quarter farthest from 90 degrees."""
    if len(quarters) != 4:
        raise MeasureError(f"{len(quarters)} quarters, expected 4")
    name, value = worst_deviation(quarters, 90.0)
    return name, abs(value - 90.0)


# ---- division -------------------------------------------------------------------

def division(time, clock, output, start=None, stop=None, minimum_cycles=3):
    """Clock cycles in each output cycle, counted, and the output's phase
    against the clock.

    Between each pair of successive rising output crossings, the rising
    clock crossings are counted. Returns (counts, spread): the list of
    counts and the spread in seconds (largest less smallest) of the delay
    from each output rise back to the clock rise before it. A divider that
    follows its clock holds the delay; one running on its own drifts.
    """
    time, clock = _check(time, clock)
    _, output = _check(time, output)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    ticks = crossings(time, clock, 0.0, "rise")
    outs = crossings(time, output, 0.0, "rise")
    outs = outs[(outs >= start) & (outs <= stop)]
    if outs.size < minimum_cycles + 1:
        raise MeasureError(f"only {outs.size} output rises in the window")
    if ticks.size == 0 or ticks[0] >= outs[0]:
        raise MeasureError("no clock rise before the first output rise")
    counts = [int(np.sum((ticks > a) & (ticks <= b))) for a, b in zip(outs, outs[1:])]
    delays = [t - ticks[ticks <= t][-1] for t in outs]
    return counts, float(max(delays) - min(delays))


def free_frequency(time, value, start, minimum_swing=0.1, minimum_cycles=3):
    """Frequency of a free-running differential output from start on, or 0.0
    when its swing stays under minimum_swing (it stands still).

    Crossings count with hysteresis of a quarter of the swing, so that a
    node resting near zero gives no false cycles.
    """
    time, value = _check(time, value)
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 3:
        raise MeasureError("no samples after the start")
    swing = float(value.max() - value.min())
    if swing < minimum_swing:
        return 0.0
    band = swing / 4
    stamps, armed = [], False
    for k in range(1, value.size):
        if value[k] < -band:
            armed = True
        elif armed and value[k - 1] <= band < value[k]:
            t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
            stamps.append(t0 + (band - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    if len(stamps) < minimum_cycles + 1:
        return 0.0
    return float((len(stamps) - 1) / (stamps[-1] - stamps[0]))


# ---- counting -------------------------------------------------------------------

def edges_in_window(time, value, gate, level, gate_level):
    """Rising crossings of value while gate is above gate_level.

    The window is the first rising-to-falling span of gate; a gate that never
    opens, or never closes, fails.
    """
    opens = crossings(time, gate, gate_level, "rise")
    closes = crossings(time, gate, gate_level, "fall")
    if opens.size == 0:
        raise MeasureError("gate never opens")
    closes = closes[closes > opens[0]]
    if closes.size == 0:
        raise MeasureError("gate never closes")
    rises = crossings(time, value, level, "rise")
    return int(np.sum((rises > opens[0]) & (rises < closes[0])))


def logic_level(time, value, at, threshold):
    """0 or 1 for a CMOS node at one instant; a level between rails fails."""
    time, value = _check(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"instant {at} outside the record")
    sample = float(np.interp(at, time, value))
    if abs(sample - threshold) < 0.3 * threshold:
        raise MeasureError(f"level {sample:.3f} V is not a logic level")
    return int(sample > threshold)


# ---- worst case ----------------------------------------------------------------

def worst_deviation(figures, target):
    """The (name, value) whose value lies farthest from target."""
    if not figures:
        raise MeasureError("no figures")
    name = max(figures, key=lambda key: abs(figures[key] - target))
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return name, value


# ---- command line ----------------------------------------------------------------

def main(argv):
    """quad FILE: vi vq; duty FILE NAME...: one name a column;
    div8 FILE CLEARED AFTER LATER: tank gate clear s0 s1 s2 columns."""
    if len(argv) < 2:
        raise SystemExit("usage: divmeas.py quad FILE | duty FILE NAME... | div8 FILE T1 T2 T3")
    command, path = argv[0], argv[1]
    time, columns = read_columns(path)
    if command == "quad":
        if len(columns) < 2:
            raise MeasureError(f"{path}: needs vi and vq")
        cycle = period(time, columns[0])
        print(f"freq_i_ghz = {1e-9 / cycle:.4f}")
        print(f"quad_error_deg = {quadrature_error(time, columns[0], columns[1]):.4f}")
    elif command == "duty":
        names = argv[2:]
        if len(names) != len(columns):
            raise MeasureError(f"{path}: {len(columns)} columns, {len(names)} names")
        figures = {name: duty_cycle(time, column) for name, column in zip(names, columns)}
        for name, value in figures.items():
            print(f"duty_pct_{name} = {value:.3f}")
        name, value = worst_deviation(figures, 50.0)
        print(f"duty_pct_worst = {value:.3f}")
    elif command == "div8":
        if len(columns) != 6 or len(argv) != 5:
            raise MeasureError(f"{path}: div8 needs six columns and three instants")
        tank, gate, _, s0, s1, s2 = columns
        cleared, finished, later = float(argv[2]), float(argv[3]), float(argv[4])
        threshold = 0.5 * (np.max(s2) + np.min(s2))
        tank_cycles = edges_in_window(time, tank, gate, 0.0, threshold)
        s2_edges = edges_in_window(time, s2, gate, threshold, threshold)
        before = [logic_level(time, bit, cleared, threshold) for bit in (s0, s1, s2)]
        after = [logic_level(time, bit, finished, threshold) for bit in (s0, s1, s2)]
        held = [logic_level(time, bit, later, threshold) for bit in (s0, s1, s2)]
        print(f"tank_cycles = {tank_cycles}")
        print(f"s2_rises = {s2_edges}")
        print(f"state_cleared = {before[0] + 2 * before[1] + 4 * before[2]}")
        print(f"state_after = {after[0] + 2 * after[1] + 4 * after[2]}")
        print(f"state_later = {held[0] + 2 * held[1] + 4 * held[2]}")
    else:
        raise SystemExit(f"unknown command {command}")


if __name__ == "__main__":
    main(sys.argv[1:])
