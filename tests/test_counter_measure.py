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
