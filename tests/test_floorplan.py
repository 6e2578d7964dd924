import math
import re
from pathlib import Path

import gdstk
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


# PLACEMENT
CTRL_NEEDED_UM2 = 2593  # 80 cells and four pin drivers at 60 %, from the kit's standard-cell LEF
SPIRAL_CLEARANCE_UM = 30.0


def box(name):
    x, y, width, height = floorplan.PLACEMENT[name]
    return x, y, x + width, y + height


def rfout_route():
    """The rfout wire runs straight up from the core's top to the macro's top edge."""
    x, _, width, _ = floorplan.PLACEMENT["rfout"]
    return x, box("lna_core")[3], x + width, floorplan.MACRO_UM[1]


def gaps(first, second):
    return (max(second[0] - first[2], first[0] - second[2], 0),
            max(second[1] - first[3], first[1] - second[3], 0))


def overlap(first, second):
    return min(first[2], second[2]) > max(first[0], second[0]) and min(first[3], second[3]) > max(first[1], second[1])


def drawn_size_um(name):
    """Width and height of a drawn block's GDS, from make layout."""
    path = ROOT / "build" / "layout" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; run make layout"
    (x0, y0), (x1, y1) = gdstk.read_gds(str(path)).top_level()[0].bounding_box()
    return x1 - x0, y1 - y0


def test_placed_items_are_at_least_their_needed_size():
    blocks = [name for name in floorplan.PLACEMENT if name.startswith("lna_")]
    assert set(blocks) == {"lna_core", "lna_bias", "lna_buf", "lna_det", "lna_tmux", "lna_ctrl"}
    for name in blocks:
        _, _, width, height = floorplan.PLACEMENT[name]
        if (ROOT / "layout" / f"{name}.py").is_file():
            # A drawn block is placed at its drawn size, which replaces the estimate.
            drawn = drawn_size_um(name)
            assert (width, height) == pytest.approx(drawn, abs=0.01), name
            continue
        needed = CTRL_NEEDED_UM2 if name == "lna_ctrl" else floorplan.block_area_um2(ROOT / "spice" / f"{name}.sp")[1]
        assert width * height >= needed, name
    for name, (inductance, turns) in floorplan.SPIRALS.items():
        outer = floorplan.spiral_outer_um(inductance, turns)
        _, _, width, height = floorplan.PLACEMENT[name]
        assert min(width, height) >= outer, name


def test_placed_items_do_not_overlap_and_stay_inside_the_macro():
    names = list(floorplan.PLACEMENT)
    macro = (0, 0) + floorplan.MACRO_UM
    for index, name in enumerate(names):
        corners = box(name)
        assert corners[0] >= macro[0] and corners[1] >= macro[1], name
        assert corners[2] <= macro[2] and corners[3] <= macro[3], name
        for other in names[index + 1:]:
            assert not overlap(corners, box(other)), (name, other)
    for name in names:
        if name not in ("lna_core", "rfout"):
            assert not overlap(rfout_route(), box(name)), name


def test_spirals_keep_their_clear_space():
    items = {name: box(name) for name in floorplan.PLACEMENT}
    items["rfout wire"] = rfout_route()
    for spiral in floorplan.SPIRALS:
        for name, corners in items.items():
            if name != spiral:
                assert math.hypot(*gaps(box(spiral), corners)) >= SPIRAL_CLEARANCE_UM, (spiral, name)


def test_every_wire_fits_between_its_ends():
    route = rfout_route()
    assert route[3] - route[1] == pytest.approx(floorplan.WIRES["rfout"].length_um)
    for name, wire in floorplan.WIRES.items():
        ends = [route if end == "rfout" and name != "rfout" else box(end) for end in wire.ends]
        span = sum(sum(gaps(ends[0], end)) for end in ends[1:])
        assert span <= wire.length_um, name
