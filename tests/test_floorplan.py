import re
from pathlib import Path

import pytest

from lna import floorplan

ROOT = Path(__file__).resolve().parent.parent


def test_known_wire_gives_hand_value():
    # 100 um by 10 um of TopMetal2: 11 mohm/sq over 10 squares, 3.233 aF/um2 over 1000 um2 and
    # 31.175 aF/um along 200 um of edge
    assert floorplan.wire_resistance("TopMetal2", 100, 10) == pytest.approx(0.110)
    assert floorplan.wire_capacitance("TopMetal2", 100, 10) == pytest.approx(9.468e-15)


def test_double_length_doubles_resistance():
    short = floorplan.wire_resistance("Metal3", 40, 0.5)
    assert floorplan.wire_resistance("Metal3", 80, 0.5) == pytest.approx(2 * short)


def test_unknown_layer_fails():
    with pytest.raises(ValueError):
        floorplan.wire_resistance("Metal9", 10, 1)
    with pytest.raises(ValueError):
        floorplan.Wire(("a", "b"), "TopMetal3", 10, 5).c_f


def test_wire_below_minimum_width_fails():
    with pytest.raises(ValueError):
        floorplan.wire_resistance("TopMetal2", 10, 1.0)


def test_spiral_diameter_gives_its_inductance():
    for inductance, turns in floorplan.SPIRALS.values():
        outer = floorplan.spiral_outer_um(inductance, turns)
        assert floorplan.wheeler_inductance(outer, turns) == pytest.approx(inductance, rel=1e-6)


def test_lna_rf_carries_the_floorplan_loads():
    text = (ROOT / "spice" / "lna_rf.sp").read_text()
    section = text.split("* WIRE LOADS FROM THE FLOORPLAN")[1].split(".ends")[0]
    values = {}
    for line in section.splitlines():
        match = re.match(r"([CR]w_\w+) \S+ \S+ (\S+)$", line)
        if match:
            values[match.group(1)] = floorplan.number(match.group(2))
    nets = floorplan.nets()
    for name, net in nets.items():
        if net["series"]:
            assert values[f"Rw_{name}"] == pytest.approx(net["r_ohm"], rel=0.01), name
            halves = [value for key, value in values.items() if key.startswith(f"Cw_{name}_")]
            assert sum(halves) == pytest.approx(net["c_f"], rel=0.01), name
    for name in ("rfin", "rfout", "tap", "gate_bias", "vcas", "vbn", "buf_out", "det_out", "atp",
                 "pd_core", "pd_test", "sel_pad"):
        assert values[f"Cw_{name}"] == pytest.approx(nets[name]["c_f"], rel=0.01), name


def test_gate_wiring_branches_add_up():
    for figures in floorplan.gate_wiring().values():
        assert figures["r_device_ohm"] * figures["groups"] == pytest.approx(figures["r_ohm"])
        assert 0 < figures["r_device_ohm"] < 2
