# ----------------------------------------------------------------------
# test_netlist.py  flattening and terminal stress on small netlists
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nesqo import MeasurementError
from nesqo.netlist import Device, devices, stress

CASE = (Path(__file__).parent / "cases" / "two_level.sp").read_text()
TOP = [
    "xs vdd in out vss stage",
    "XM9 vdd in 0 0 sky130_fd_pr__nfet_01v8 L=0.15",
    "+ W=1",
    "vdd vdd 0 1.8",
]


# ----------------------------------------------------------------------
# flattening
# ----------------------------------------------------------------------

def test_two_level_flattening():
    found = {device.path: device for device in devices(CASE, TOP)}
    expected = {
        "xs.xp1":    ("sky130_fd_pr__pfet_01v8", {"d": "out", "g": "in", "s": "vdd", "b": "vdd"}),
        "xs.x1.xm1": ("sky130_fd_pr__nfet_01v8", {"d": "out", "g": "in", "s": "xs.x1.mid", "b": "vss"}),
        "xs.x1.xc1": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xs.x1.mid", "c1": "0"}),
        "xs.x1.xr1": ("sky130_fd_pr__res_high_po_0p35", {"p": "xs.x1.mid", "m": "gnd", "b": "vss"}),
        "xs.x2.xm1": ("sky130_fd_pr__nfet_01v8", {"d": "vdd", "g": "xs.n1", "s": "xs.x2.mid", "b": "vss"}),
        "xs.x2.xc1": ("sky130_fd_pr__cap_mim_m3_1", {"c0": "xs.x2.mid", "c1": "0"}),
        "xs.x2.xr1": ("sky130_fd_pr__res_high_po_0p35", {"p": "xs.x2.mid", "m": "gnd", "b": "vss"}),
        "xs.xr2":    ("sky130_fd_pr__res_high_po_0p35", {"p": "out", "m": "xs.n1", "b": "vss"}),
        "xs.xd1":    ("sky130_fd_pr__diode_pw2nd_05v5", {"t1": "vss", "t2": "out"}),
        "xm9":       ("sky130_fd_pr__nfet_01v8", {"d": "vdd", "g": "in", "s": "0", "b": "0"}),
    }
    assert set(found) == set(expected)
    for path, (model, terminals) in expected.items():
        assert found[path].model == model
        assert found[path].terminals == terminals
        assert list(found[path].terminals) == list(terminals)


def test_top_lines_as_text():
    assert len(devices(CASE, "\n".join(TOP))) == 10


def test_port_count_mismatch():
    with pytest.raises(MeasurementError, match="xs gives 3 nodes to stage, which has 4 ports"):
        devices(CASE, ["xs vdd in out stage"])


def test_undefined_subcircuit():
    with pytest.raises(MeasurementError, match="xs.x1 uses undefined subcircuit buffer"):
        devices(".subckt top a b\nx1 a b buffer\n.ends\n", ["xs n1 n2 top"])


def test_recursion():
    text = ".subckt ping a\nx1 a pong\n.ends\n.subckt pong a\nx1 a ping\n.ends\n"
    with pytest.raises(MeasurementError, match="inside itself"):
        devices(text, ["x0 n ping"])


def test_kit_device_node_count():
    with pytest.raises(MeasurementError, match="3 nodes, expected 4"):
        devices("", ["xm1 d g s sky130_fd_pr__nfet_01v8 W=1 L=0.15"])


def test_unclosed_subcircuit():
    with pytest.raises(MeasurementError, match="leg has no .ends"):
        devices(".subckt leg a b\nxr1 a b 0 sky130_fd_pr__res_high_po_0p35 L=1\n", ["x1 n1 n2 leg"])


# ----------------------------------------------------------------------
# stress
# ----------------------------------------------------------------------

MIM = Device("xs.x1.xc1", "sky130_fd_pr__cap_mim_m3_1", {"c0": "top", "c1": "mid"})
NFET = Device("xs.x1.xm1", "sky130_fd_pr__nfet_01v8", {"d": "top", "g": "gate", "s": "0", "b": "0"})


def sweep(top, gate, mid):
    phase = np.linspace(0, 2 * np.pi, 201)
    return {
        "top": 1.8 + top * np.sin(phase),
        "gate": gate + 0 * phase,
        "mid": mid + 0.2 * np.sin(phase),
    }


def test_stress_picks_nfet_drain():
    voltages = sweep(top=0.7, gate=0.9, mid=0.9)
    for order in ([MIM, NFET], [NFET, MIM]):
        vmax, path, pair = stress(order, voltages)
        assert vmax == pytest.approx(2.5)
        assert (path, pair) == ("xs.x1.xm1", ("d", "s"))


def test_stress_picks_mim():
    voltages = sweep(top=0.7, gate=0.9, mid=-0.9)
    for order in ([MIM, NFET], [NFET, MIM]):
        vmax, path, pair = stress(order, voltages)
        assert vmax == pytest.approx(3.2, abs=1e-3)
        assert (path, pair) == ("xs.x1.xc1", ("c0", "c1"))


def test_stress_picks_gate_pair():
    voltages = sweep(top=0.1, gate=-1.0, mid=1.8)
    vmax, path, pair = stress([MIM, NFET], voltages)
    assert vmax == pytest.approx(2.9)
    assert (path, pair) == ("xs.x1.xm1", ("d", "g"))


def test_stress_missing_node():
    voltages = sweep(top=0.7, gate=0.9, mid=0.9)
    del voltages["gate"]
    with pytest.raises(MeasurementError, match="no voltage for node gate of xs.x1.xm1"):
        stress([MIM, NFET], voltages)


def test_stress_nan():
    voltages = sweep(top=0.7, gate=0.9, mid=0.9)
    voltages["mid"][5] = np.nan
    with pytest.raises(MeasurementError, match="node mid"):
        stress([MIM, NFET], voltages)


def test_stress_on_flattened_netlist():
    found = devices(CASE, TOP)
    nodes = {node for device in found for node in device.terminals.values()} - {"0", "gnd"}
    voltages = {node: np.full(10, 0.9) for node in nodes}
    voltages["vdd"] = np.full(10, 1.8)
    voltages["xs.x2.mid"] = np.linspace(0.0, -0.5, 10)
    vmax, path, pair = stress(found, voltages)
    assert vmax == pytest.approx(2.3)
    assert (path, pair) == ("xs.x2.xm1", ("d", "s"))
