"""Tests of the macro's area estimate"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import area_estimate as area  # noqa: E402

NETLIST = """* test block
.subckt gate a y vdd vss wn=1u
XM y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends gate
.subckt top a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2 y a vdd vdd sg13_lv_pmos w=4u l=0.13u
+ ng=2
XC1 y vss cap_cmim w=8u l=8u
XR1 a y vss rhigh w=0.5u l=10u
XG1 a y vdd vss gate wn=3u
XG2 a y vdd vss gate
XK1 a y vdd vss sg13g2_inv_1
.ends top
"""


def test_known_footprints():
    print("footprints of a known netlist")
    nmos = 2 * (0.13 + 2 * 0.62)
    pmos = 2 * (2 * 0.13 + 3 * 0.62)
    cap = 8.6 * 8.6
    resistor = 0.5 * 11.6
    gates = 3 * (0.13 + 1.24) + 1 * (0.13 + 1.24)
    expected = nmos + pmos + cap + resistor + gates
    assert area.netlist_area(NETLIST, "top") == pytest.approx(expected, rel=1e-9)


def test_parameter_override_counts():
    print("a subcircuit's parameter overrides its default")
    only_gates = NETLIST.replace("XM1 ", "* ").replace("XM2 ", "* ").replace("+ ng=2", "")
    only_gates = only_gates.replace("XC1 ", "* ").replace("XR1 ", "* ")
    assert area.netlist_area(only_gates, "top") == pytest.approx(4 * (0.13 + 1.24))


def test_estimate_scales_by_the_drawn_ratio():
    print("blocks scale by the drawn core's ratio, seq by its density, the sum by the wiring share")
    ratio, blocks, total = area.estimate({"csf": 100.0, "lnta": 50.0}, 300.0, 70.0)
    assert ratio == pytest.approx(3.0)
    assert blocks["lnta"] == pytest.approx(150.0)
    assert blocks["seq"] == pytest.approx(100.0)
    assert total == pytest.approx((300 + 150 + 100) * 1.2)


def test_seq_area_from_the_yosys_log():
    print("the sequencer's cell area from the Yosys log")
    assert area.cell_area("   Chip area for module '\\seq': 780.192000\n") == pytest.approx(780.192)


@pytest.mark.parametrize("text", [
    NETLIST.replace("w=8u l=8u", "w=8u"),
    NETLIST.replace("w=2u", "w=two"),
    NETLIST.replace("w={wn}", "w={wm}"),
    NETLIST.replace("rhigh", "rfoo"),
])
def test_garbled_netlist_fails(text):
    print("a garbled netlist stops the estimate")
    with pytest.raises(area.AreaError):
        area.netlist_area(text, "top")


def test_missing_pieces_fail():
    print("a missing subcircuit, log line or core area stops the estimate")
    with pytest.raises(area.AreaError):
        area.netlist_area(NETLIST, "nosuch")
    with pytest.raises(area.AreaError):
        area.cell_area("no area here")
    with pytest.raises(area.AreaError):
        area.estimate({"csf": 100.0}, 0.0, 10.0)
