import json
import os
import sys
import tomllib
from pathlib import Path

import pytest

from lna import gmid, ngspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rf_post  # noqa: E402

CELLS = ["lna_core", "lna_bias", "lna_buf", "lna_det", "lna_tmux"]
LIMIT_DB = 0.5


def typical_rf_deck(folder):
    """The rf bench at the typical corner of the limits, with the configuration's options and the leaf cells."""
    corner = gmid.corners()["typ"]
    options = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())["spice"]["options"]
    deck = (ROOT / "benches" / "rf.sp").read_text()
    deck = deck.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    title, body = deck.split("\n", 1)
    header = [title, *ngspice.corner_lines(corner), f".param vdd={corner['vdd']:g}", f".option {options}"]
    header += [f".include {ROOT / 'spice' / (cell + '.sp')}" for cell in CELLS]
    (folder / "rf.sp").write_text("\n".join(header) + "\n" + body)


def test_search_agrees_with_rf_bench(tmp_path):
    typical_rf_deck(tmp_path)
    ngspice.run(tmp_path, "rf.sp", minutes=5)
    bench = rf_post.reduce(tmp_path)
    predicted = json.loads((ROOT / "sizing" / "lna_sizes.json").read_text())["predicted"]
    for name in ("s21_db", "s22_db"):
        assert bench[name] == pytest.approx(predicted[name], abs=LIMIT_DB), name
