import math
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from layout import kit
from lna import rules

ROOT = Path(__file__).resolve().parent.parent


def draw(path, boxes, name="block"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        kit.box(cell, layer, x0, y0, x1, y1)
    library.write_gds(str(path))
    return path


def outcome(path, rule):
    block, results = rules.check(path)
    return next(result for result in results if result.rule == rule)


def command(*paths):
    return subprocess.run([sys.executable, "-m", "lna.rules", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


TIE = [("Activ", 0, 0, 1, 1), ("pSD", -0.1, -0.1, 1.1, 1.1)]


# LU.b

@pytest.mark.parametrize("end, fails", [(19.9, False), (20.1, True)])
def test_stripe_end_along_an_axis(tmp_path, end, fails):
    path = draw(tmp_path / "axis.gds", TIE + [("Activ", 1.5, 0.25, 1 + end, 0.75)])
    result = outcome(path, "LU.b")
    assert result.value == pytest.approx(end, abs=0.003)
    assert bool(result.violations) == fails


@pytest.mark.parametrize("distance, fails", [(19.9, False), (20.1, True)])
def test_corner_along_the_diagonal(tmp_path, distance, fails):
    # a Manhattan measure would put this corner 28 um from the tie
    corner = 1 + round(distance / math.sqrt(2), 3)
    path = draw(tmp_path / "diagonal.gds", TIE + [("Activ", corner - 0.5, corner - 0.5, corner, corner)])
    result = outcome(path, "LU.b")
    assert result.value == pytest.approx(distance, abs=0.003)
    assert bool(result.violations) == fails
    assert result.place == pytest.approx((corner, corner), abs=0.01)


@pytest.mark.parametrize("end", [19.9, 20.1])
def test_worst_area_drawn_first_or_last(tmp_path, end):
    near = ("Activ", -11, 0, -1.5, 0.5)
    far = ("Activ", 1.5, 0.25, 1 + end, 0.75)
    first = outcome(draw(tmp_path / "first.gds", [far, near] + TIE), "LU.b")
    last = outcome(draw(tmp_path / "last.gds", TIE + [near, far]), "LU.b")
    assert first == last
    assert first.value == pytest.approx(end, abs=0.003)
    assert first.place[0] > 20


def test_nplus_without_any_tie_fails(tmp_path):
    result = outcome(draw(tmp_path / "untied.gds", [("Activ", 0, 0, 2, 2)]), "LU.b")
    assert math.isinf(result.value) and result.violations


def test_cell_without_nplus_passes_with_a_note(tmp_path):
    # an ntap inside NWell is no N+ area, however far it lies
    ntap = [("Activ", 50, 0, 51, 1), ("NWell", 49, -1, 52, 2)]
    result = outcome(draw(tmp_path / "ties.gds", TIE + ntap), "LU.b")
    assert result.note == "no N+ area" and not result.violations


@pytest.mark.parametrize("gap, fails", [(2.0, False), (25.0, True)])
def test_kit_nmos_beside_its_tie(tmp_path, gap, fails):
    nmos = kit.pcell("nmos", "rules", w="1u", l="0.13u", ng="1")
    ptap = kit.pcell("ptap1", "rules", w="0.78u", l="0.78u")
    top = gdstk.Cell("device")
    kit.place(top, nmos, 0, 0)
    kit.place(top, ptap, kit.extent(nmos)[2] + gap, 0)
    path = tmp_path / "device.gds"
    kit.write(top, path)
    result = outcome(path, "LU.b")
    assert bool(result.violations) == fails
    assert (result.value > 20) == fails


# WIDE-METAL SPACING

# rule, layer, space, width above, run above, width of the narrow neighbour
LIMITS = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0, 0.2),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0, 0.2),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0, 1.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]


def pair(layer, space, width, run, narrow):
    wide = (layer, 0, 0, width, run)
    other = (layer, width + space, 0, width + space + narrow, run)
    return wide, other


@pytest.mark.parametrize("rule, layer, space, width, run, narrow", LIMITS)
@pytest.mark.parametrize("case", ["at limits", "space short", "width at limit", "run at limit"])
def test_wide_metal_space(tmp_path, rule, layer, space, width, run, narrow, case):
    step = 0.01
    if case == "at limits":
        drawn, fails = (space, width + step, run + step), False
    elif case == "space short":
        drawn, fails = (space - step, width + step, run + step), True
    elif case == "width at limit":
        drawn, fails = (space - step, width, run + step), False
    else:
        drawn, fails = (space - step, width + step, run), False
    wide, other = pair(layer, *drawn, narrow)
    first = outcome(draw(tmp_path / "wide_first.gds", [wide, other]), rule)
    second = outcome(draw(tmp_path / "wide_second.gds", [other, wide]), rule)
    assert first == second
    assert bool(first.violations) == fails
    if case == "at limits":
        assert first.value == pytest.approx(0, abs=1e-6)
    if fails:
        assert first.value == pytest.approx(-step, abs=1e-6)
        assert first.place == pytest.approx((drawn[1] + drawn[0] / 2, drawn[2] / 2), abs=1e-3)


def test_touching_shapes_are_one_piece(tmp_path):
    # two 0.2 um halves make one 0.4 um wire, which is wide
    halves = [("Metal1", 0, 0, 0.2, 2), ("Metal1", 0.2, 0, 0.4, 2), ("Metal1", 0.61, 0, 0.81, 2)]
    assert outcome(draw(tmp_path / "halves.gds", halves), "M1.e").violations


# COMMAND LINE

def test_command_line_exit_codes(tmp_path):
    good = draw(tmp_path / "good.gds", TIE + [("Activ", 1.5, 0, 10, 0.5)], "lna_core")
    bad = draw(tmp_path / "bad.gds", [("Activ", 0, 0, 2, 2), *pair("Metal1", 0.21, 0.31, 1.01, 0.2)], "lna_bias")
    run = command(good)
    assert run.returncode == 0, run.stdout
    assert "lna_core LU.b worst" in run.stdout and "pass" in run.stdout.splitlines()[-1]
    run = command(good, bad)
    assert run.returncode == 1
    assert "lna_bias LU.b violation Activ at (1.000, 1.000) um" in run.stdout
    assert "lna_bias M1.e violation Metal1 at (0.415, 0.505) um: space 0.210 um" in run.stdout


def garbled(path):
    path.write_bytes(random.Random(7).randbytes(4096))


def cell_less(path):
    gdstk.Library().write_gds(str(path))


def shapeless(path):
    library = gdstk.Library()
    library.new_cell("block")
    library.write_gds(str(path))


def two_tops(path):
    library = gdstk.Library()
    for name in ("one", "two"):
        kit.box(library.new_cell(name), "Metal1", 0, 0, 1, 1)
    library.write_gds(str(path))


@pytest.mark.parametrize("make", [None, garbled, lambda path: path.write_bytes(b""), cell_less, shapeless,
                                  two_tops], ids=["missing", "garbled", "zero bytes", "no cell", "no shapes",
                                                  "two top cells"])
def test_file_that_cannot_be_checked(tmp_path, make):
    path = tmp_path / "block.gds"
    if make:
        make(path)
    good = draw(tmp_path / "good.gds", TIE)
    run = command(good, path)
    assert run.returncode == 2, run.stdout + run.stderr
    assert "not checked" in run.stdout
