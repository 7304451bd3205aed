#!/usr/bin/env python3
# =============================================================================
# plot_lock.py                   lock transient plot from a lock record
# =============================================================================

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import lockmeas  # noqa: E402


def plot(record, result, title, output):
    rows = record.rows
    time_ns = [row["time_ns"] for row in rows]
    fine = [row["fine"] for row in rows]
    phase = [row["phase_ps"] for row in rows]
    tolerance = lockmeas.tolerance_ps(record.keys)

    figure, (code_axis, phase_axis) = plt.subplots(
        2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)

    code_axis.step(time_ns, fine, where="post", color="tab:blue")
    code_axis.set_ylabel("fine code")
    code_axis.set_title(title, fontsize=9)
    code_axis.grid(alpha=0.3)

    phase_axis.plot(time_ns, phase, color="tab:red", linewidth=0.8)
    phase_axis.set_ylabel("phase at injection (ps)")
    phase_axis.set_xlabel("time (ns)")
    phase_axis.grid(alpha=0.3)
    # the settled phase need not sit near 0 (it sits where the dead band
    # holds it): the axis spans the record past its first 200 ns
    late = [p for t, p in zip(time_ns, phase) if t > 200] or phase
    low, high = min(late), max(late)
    phase_axis.set_ylim(low - 1, high + 1)

    if result.locked:
        for axis in (code_axis, phase_axis):
            axis.axvline(result.lock_time_ns, color="black", linestyle="--",
                         linewidth=0.8)
        phase_axis.annotate(
            f"lock {result.lock_time_ns:.0f} ns, window +-{tolerance:.2f} ps",
            (result.lock_time_ns, high + 0.5), fontsize=8, ha="right")

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def read_step(path):
    """Transistor run's phase record: '# key = value' lines, then time_ns,error_ps."""
    keys, rows = {}, []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("#") and "=" in line:
            name, value = line[1:].split("=", 1)
            keys[name.strip()] = float(value)
        elif line and not line.startswith("time_ns"):
            rows.append([float(field) for field in line.split(",")])
    for key in ("settled_ps", "step_ns", "tau_transistors_ns", "tau_model_ns"):
        if key not in keys:
            raise lockmeas.RecordError(f"step record lacks {key}")
    if len(rows) < 4:
        raise lockmeas.RecordError("step record holds fewer than four cycles")
    return keys, rows


def plot_step(keys, rows, title, output):
    time_ns = [row[0] for row in rows]
    error = [row[1] - keys["settled_ps"] for row in rows]
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(time_ns, error, "o-", color="tab:red", markersize=3, linewidth=0.8,
              label="transistors")
    step = keys["step_ns"]
    after = [t for t in time_ns if t > step]
    if after:
        start = min(after)
        first = error[time_ns.index(start)]
        model = [first * math.exp(-(t - start) / keys["tau_model_ns"]) for t in after]
        axis.plot(after, model, "--", color="black", linewidth=0.8,
                  label=f"model, tau {keys['tau_model_ns']:.2f} ns")
    axis.axvline(step, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("phase error less settled (ps)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--title", default="behavioural closed loop, tt")
    parser.add_argument("--step", action="store_true",
                        help="the record is a transistor run's step record")
    arguments = parser.parse_args()

    if arguments.step:
        keys, rows = read_step(arguments.record)
        plot_step(keys, rows, arguments.title, arguments.output)
        return 0
    record = lockmeas.read_record(arguments.record)
    result = lockmeas.measure(record)
    plot(record, result, arguments.title, arguments.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lockmeas.RecordError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
