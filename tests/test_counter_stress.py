# =============================================================================
# test_counter_stress.py         terminal extremes: known answers
# =============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches/counter"))
import stress  # noqa: E402

NETLIST = """.subckt cell a b c vdd vss
XM1 a b c vss sg13_lv_nmos w=1u l=0.13u
XQ1 vdd a inner vss npn13G2 Nx=1
XM2 inner b vss vss sg13_hv_nmos w=1u l=0.45u
.ends
"""


def raw(path, vectors, garble=False):
    """An ngspice binary raw file of real vectors (time first)."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype(np.float64).tobytes()
    if garble:
        data = data[: len(data) // 2]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)
    return path


def setup(tmp_path, swap=False, garble=False, drop=None):
    (tmp_path / "n.spice").write_text(NETLIST)
    t = np.linspace(0, 1e-9, 5)
    a = np.array([0.2, 1.4, 0.3, 0.2, 0.1])       # peaks 1.4 V at the second point
    c = np.array([0.1, 0.0, 0.0, 0.1, 0.0])
    vectors = {"time": t, "v(x1.inner)": np.full(5, 0.2), "v(n1)": a, "v(n2)": np.full(5, 0.5),
               "v(n3)": c, "v(vdd)": np.full(5, 1.575), "v(vss)": np.zeros(5)}
    if swap:
        vectors["v(n1)"], vectors["v(n3)"] = c, a
    if drop:
        del vectors[drop]
    return raw(tmp_path / "r.raw", vectors, garble), tmp_path / "n.spice"


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_known_extremes(tmp_path):
    path, netlist = setup(tmp_path)
    result = figures(stress.report(path, [netlist], ["x1 n1 n2 n3 vdd vss cell"]))
    assert result["devices"] == 3
    assert result["lv_max_v"] == pytest.approx(1.4)           # drain to bulk
    assert result["hbt_vce_max_v"] == pytest.approx(1.375)     # vdd - x1.inner
    assert result["hv_max_v"] == pytest.approx(0.5)
    assert result["lv_over_1v32"] == 1 and result["hbt_over_1v5"] == 0


def test_terminals_both_orders(tmp_path):
    path, netlist = setup(tmp_path, swap=True)
    result = figures(stress.report(path, [netlist], ["x1 n1 n2 n3 vdd vss cell"]))
    assert result["lv_max_v"] == pytest.approx(1.4)           # source to bulk


def test_missing_node_fails(tmp_path):
    path, netlist = setup(tmp_path, drop="v(x1.inner)")
    with pytest.raises(stress.StressError):
        stress.report(path, [netlist], ["x1 n1 n2 n3 vdd vss cell"])


def test_garbled_raw_fails(tmp_path):
    path, netlist = setup(tmp_path, garble=True)
    with pytest.raises(stress.StressError):
        stress.report(path, [netlist], ["x1 n1 n2 n3 vdd vss cell"])


def test_port_count_mismatch_fails(tmp_path):
    path, netlist = setup(tmp_path)
    with pytest.raises(stress.StressError):
        stress.report(path, [netlist], ["x1 n1 n2 n3 vdd cell"])


def test_blocks_over_limit_listed(tmp_path):
    path, netlist = setup(tmp_path)
    lines = stress.report(path, [netlist], ["x1 n1 n2 n3 vdd vss cell"])
    assert "# LV over 1.32 V in x1: 1, worst 1.400 V" in lines
