# =============================================================================
# test_counter_measure.py        counter bench measurement: known answers
# =============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches/counter"))
import count    # noqa: E402
import measure  # noqa: E402

VDIG  = 1.2
F_OSC = 12.95e9                     # 259 cycles in 16 reference periods
OPEN  = 30.0e-9
CLOSE = OPEN + 16 * 1.25e-9


def record(path, f_osc=F_OSC, close=CLOSE, bits=None, halve=True):
    """A synthetic wrdata record: one window, an ideal counter behind it.

    bits maps count bit k to the column that carries it (default: ck);
    halve=False makes stage 1 toggle with stage 0: a stage that does not divide."""
    time = np.arange(0.0, 62e-9, 2e-12)
    gate = ((time > OPEN) & (time < close)).astype(float) * VDIG
    osc = np.where(gate > 0, np.sin(2 * np.pi * f_osc * (time - OPEN) - 0.3), -0.2)
    rises = np.zeros(len(time), dtype=int)
    above = osc > 0
    rises[1:] = np.cumsum(~above[:-1] & above[1:])
    clr = np.where((time > 25.5e-9) & (time < 55.6e-9), 0.0, VDIG)
    count = np.where(clr > 0, 0, rises)
    clk = np.where(((time - 15.39e-9) % 10e-9) < 5e-9, VDIG, 0.0)
    enable = np.where(time > 15.4e-9, VDIG, 0.0)
    columns = {"osc": osc, "gate": gate, "cnt_clr": clr, "div_en": enable,
               "clk_lg": clk, "nbias": np.full(len(time), 0.6)}
    for k in range(13):
        bit = (count >> k) & 1
        if k == 1 and not halve:
            bit = 1 - (count & 1)               # toggles with stage 0: no division
        columns[f"c{(bits or {}).get(k, k)}"] = bit * VDIG
        if k < 3:
            columns[f"d{k}"] = bit * 0.6 - 0.3  # the CML stage, differential
    names = ["time"] + measure.COLUMNS
    table = np.column_stack([time] + [columns[name] for name in measure.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.6e")
    return path


def test_known_count(tmp_path):
    data = measure.load(record(tmp_path / "a.dat"))
    (item,) = measure.window_figures(data, F_OSC, 16, VDIG)
    assert item["expected"] == pytest.approx(259.0)
    assert abs(item["count"] - 259) <= 1          # a factor of 2 reads 518 or 130
    assert abs(item["error"]) <= 1
    assert item["length_cycles"] == pytest.approx(16.0, abs=0.01)
    assert item["ratio_faults"] == []
    assert measure.judge([item], 16) == []


def test_swapped_bit_order_is_caught(tmp_path):
    swap = {k: 12 - k for k in range(13)}
    data = measure.load(record(tmp_path / "s.dat", bits=swap))
    (item,) = measure.window_figures(data, F_OSC, 16, VDIG)
    assert abs(item["error"]) > 100


def test_decode_order():
    assert measure.decode([1, 1] + [0] * 11) == 3
    assert measure.decode([0] * 12 + [1]) == 4096
    with pytest.raises(measure.MeasureError):
        measure.decode([0] * 12)


def test_stage_that_does_not_divide_fails(tmp_path):
    data = measure.load(record(tmp_path / "h.dat", halve=False))
    (item,) = measure.window_figures(data, F_OSC, 16, VDIG)
    assert item["ratio_faults"] == ["d1", "d2"]
    assert measure.judge([item], 16)


def test_short_window_fails(tmp_path):
    data = measure.load(record(tmp_path / "w.dat", close=CLOSE - 1.25e-9))
    figures = measure.window_figures(data, F_OSC, 16, VDIG)
    with pytest.raises(measure.MeasureError):
        measure.judge(figures, 16)


def test_worst_both_orders():
    assert measure.worst([1.0, -3.0]) == 3.0
    assert measure.worst([-3.0, 1.0]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def deck(name, errors):
    values = {"tp_max": 1.92, "tp_min": 1.08, "tn_max": 1.92, "tn_min": 1.08, "i_buf": -1e-3,
              "i_div_on": -7e-3, "i_div_off": -1e-3, "i_cnt_on": -1e-4, "nbias_off": 0.6,
              "nbias_min": 0.59}
    windows = [{"window": k + 1, "error": e, "count": 0, "expected": 0.0, "length_cycles": 16.0,
                "toggles": [], "ratio_faults": []} for k, e in enumerate(errors)]
    return {"name": name, "f_osc": 1.0, "w_ref": 16, "windows": windows, "ratio_faults": [],
            "values": values, "cpu_s": 1.0, "idle_undecided": 0}


def test_count_error_is_the_worst_window_both_orders():
    class Setup:
        corner = "tt"
    one = count.summarise(Setup, [deck("a", [0.0, 2.0]), deck("b", [-1.0])])
    two = count.summarise(Setup, [deck("b", [-1.0]), deck("a", [2.0, 0.0])])
    assert one["count_error"] == 2.0 and two["count_error"] == 2.0
    assert one["first_window_error"] == 1.0 and two["first_window_error"] == 2.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "none.dat")


def test_garbled_file_fails(tmp_path):
    path = record(tmp_path / "g.dat")
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "m.dat")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("c7", "cx")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_undecided_level_fails(tmp_path):
    path = record(tmp_path / "u.dat")
    data = measure.load(path)
    data["c5"] = np.full(len(data["time"]), 0.6)
    with pytest.raises(measure.MeasureError):
        measure.window_figures(data, F_OSC, 16, VDIG)


def test_idle_levels(tmp_path):
    data = measure.load(record(tmp_path / "i.dat"))
    assert measure.idle_undecided(data, VDIG) == 0
    data["c1"] = np.where(data["time"] < 15e-9, 0.6, data["c1"])
    assert measure.idle_undecided(data, VDIG) == 1


def test_ci_cases_residues_and_slow_top():
    for corner in ("tt", "slow", "fast"):
        cases = count.ci_cases(corner)
        residues = sorted(round(f * 16 * 1.25e-9) % 8 for name, f, w, phase, windows in cases
                          if name.startswith("r"))
        assert residues == [0, 4]
        tops = [case for case in cases if case[1] >= 14.0e9]
        assert len(tops) == (1 if corner == "slow" else 0)
        assert all(windows == 1 for *_, windows in cases)


def test_ci_cases_unknown_corner_fails():
    with pytest.raises(count.BenchError):
        count.ci_cases("nokit_typ")


# ---- div8 bench (benches/div8/run.py) ----------------------------------------------
import importlib.util  # noqa: E402

_spec = importlib.util.spec_from_file_location(
    "div8_run", pathlib.Path(__file__).resolve().parents[1] / "benches/div8/run.py")
div8run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(div8run)


def div8_record(cycles=27, halve=True, swap=False, set_stage=None):
    """Ideal divider behind a gated sine: stage k+1 toggles when stage k falls."""
    time = np.arange(0.0, 8e-9, 1e-12)
    f = 14e9
    t0 = div8run.T_OPEN + 0.1e-9
    phase = 2 * np.pi * f * (time - t0)
    inside = (time > t0) & (phase < 2 * np.pi * cycles - np.pi / 2)
    osc = np.where(inside, np.sin(phase - np.pi / 2 + 1e-3), -0.3)
    above = osc > 0
    rises = np.zeros(len(time), dtype=int)
    rises[1:] = np.cumsum(~above[:-1] & above[1:])
    n = rises.copy()
    if set_stage is not None:
        n = n + (1 << set_stage)
    if not halve:
        n = n | ((n & 1) << 1)
    columns = {"osc": osc, "gate": inside * VDIG, "clr": np.zeros(len(time)),
               "en": np.full(len(time), VDIG)}
    for k in range(3):
        bit = (n >> k) & 1
        if not halve and k == 1:
            bit = n & 1
        columns[f"d{k}"] = np.where(bit, 0.4, -0.4)
        columns[f"c{k}"] = bit * VDIG
    if swap:
        columns["c0"], columns["c1"] = columns["c1"].copy(), columns["c0"].copy()
    data = {"time": time}
    data.update(columns)
    return data


def test_div8_known_state():
    figures = div8run.judge(div8_record(27), VDIG)
    assert figures["osc_cycles"] == 27
    assert figures["state"] == 3 and figures["state_error"] == 0
    assert figures["stage_faults"] == 0 and figures["not_cleared"] == 0
    assert figures["toggles"] == [27, 13, 6]


def test_div8_swapped_taps_caught():
    assert div8run.judge(div8_record(26, swap=True), VDIG)["state_error"] != 0
    assert div8run.judge(div8_record(25, swap=True), VDIG)["state_error"] != 0


def test_div8_stage_that_does_not_divide_caught():
    assert div8run.judge(div8_record(27, halve=False), VDIG)["stage_faults"] >= 1


def test_div8_stage_not_cleared_caught():
    figures = div8run.judge(div8_record(27, set_stage=1), VDIG)
    assert figures["not_cleared"] == 1


def test_div8_garbled_record_fails(tmp_path):
    path = tmp_path / "div8.dat"
    path.write_text("time osc d0\n0 1 2\n1 x 3\n")
    with pytest.raises(div8run.BenchError):
        div8run.load(path)
    with pytest.raises(div8run.BenchError):
        div8run.load(tmp_path / "absent.dat")


def test_div8_runts_not_counted():
    data = div8_record(26)
    time = data["time"]
    t_end = time[np.nonzero(data["osc"] > 0)[0][-1]] + 100e-12
    runt = (time > t_end) & (time < t_end + 30e-12)
    data["osc"] = np.where(runt, 0.01, data["osc"])
    figures = div8run.judge(data, VDIG)
    assert figures["osc_cycles"] == 26 and figures["stage_faults"] == 0


def test_div8_full_cycles_known_answer():
    time = np.arange(0.0, 1e-9, 1e-13)
    wave = 0.3 * np.sin(2 * np.pi * 10e9 * time)
    assert div8run.full_cycles(time, wave) == 10 - 1
    assert div8run.full_cycles(time, 0.04 * np.sin(2 * np.pi * 10e9 * time)) == 0
