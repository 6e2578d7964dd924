import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from lna import gmid, ngspice  # noqa: E402
from merge_fingers import merge  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.34p pd=2.2u as=0.34p ps=2.2u w=1.8u l=0.13u pre_layout=0"
EDGE = "sg13_lv_nmos ad=0.34p pd=2.2u as=0.62p ps=4.3u w=1.8u l=0.13u pre_layout=0"
CELL = f"""* extracted
.subckt pair d g s vss
X0 d g s vss {FINGER}
X1 d g s vss {FINGER}
X2 d g s vss {EDGE}
X3 d g s vss {FINGER} m=2
X4 s g d vss {FINGER}
C0 d vss 1.5f
.ends pair
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_equal_fingers_join_and_others_stay():
    merged = merge(CELL)
    found = devices(merged)
    assert found == [f"X0 d g s vss {FINGER} m=4", f"X2 d g s vss {EDGE} m=1", f"X4 s g d vss {FINGER} m=1"]
    assert "C0 d vss 1.5f" in merged
    assert merged.splitlines()[1] == ".subckt pair d g s vss"


def test_continuation_line_fails():
    with pytest.raises(ValueError):
        merge(CELL.replace("X4 s g d vss", "X4 s g d vss\n+"))


def test_merged_cell_draws_the_same_current(tmp_path):
    corner = gmid.corners()["typ"]
    currents = {}
    for name, text in (("fingers", CELL), ("merged", merge(CELL))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "pair.sp").write_text(text)
        deck = ["merged fingers", *ngspice.corner_lines(corner), f".include {folder / 'pair.sp'}",
                "vd d 0 0.6", "vg g 0 0.55", "xpair d g 0 0 pair", ".control", "op",
                "print i(vd)", ".endc", ".end"]
        (folder / "deck.sp").write_text("\n".join(deck) + "\n")
        ngspice.run(folder, "deck.sp", minutes=2)
        log = (folder / "run.log").read_text()
        currents[name] = float(re.search(r"i\(vd\) = (\S+)", log).group(1))
    assert currents["fingers"] < -1e-4
    assert currents["merged"] == pytest.approx(currents["fingers"], rel=1e-6)
