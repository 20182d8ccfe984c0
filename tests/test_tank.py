# ----------------------------------------------------------------------
# test_tank.py  tank capacitance from small netlists
# ----------------------------------------------------------------------
import pytest

from nesqo import MeasurementError
from nesqo.tank import capacitors, farads, tank

NETLIST = """* two cores
.subckt core ip in qp qn vss
C0 ip vss 100f
C1 in vss 0.1p
C2 ip in 20f
C3 qp vss 90f
C4 qn vss 110f
C5 qp qn 25f
C6 ip qn 5f
X1 ip in vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends core
.subckt other a b
C9 a b 1p
.ends other
"""


def test_units():
    assert farads("0.05872f") == pytest.approx(5.872e-17)
    assert farads("12.5a") == pytest.approx(1.25e-17)
    assert farads("2p") == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        farads("x1")


def test_only_the_named_cell():
    caps = capacitors(NETLIST, "core")
    assert len(caps) == 7
    with pytest.raises(MeasurementError):
        capacitors(NETLIST, "missing")


def test_differential_capacitance():
    caps = capacitors(NETLIST, "core")
    i = tank(caps, "ip", "in")
    # the far core's qn counts as ground for ip
    assert i.positive == pytest.approx(105e-15)
    assert i.negative == pytest.approx(100e-15)
    assert i.coupling == pytest.approx(20e-15)
    assert i.differential == pytest.approx(20e-15 + 105 * 100 / 205 * 1e-15)
    q = tank(caps, "qp", "qn")
    assert q.differential == pytest.approx(25e-15 + 90 * 115 / 205 * 1e-15)
