import json
import os
import re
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
S11_LIMIT_DB = 1.5  # S11 near -15 dB moves by several dB for a small shift of the match


# lna_rf's Lg and Ld are re-centred on the extracted core, so the search is held to the assembly with
# its own inductors
def search_assembly(folder):
    sizes = json.loads((ROOT / "sizing" / "lna_sizes.json").read_text())["sizes"]
    text, count = re.subn(r"(?m)^(\.param lg_h=)\S+( ls_h=\S+ ld_h=)\S+",
                          rf"\g<1>{sizes['lg_nh']}n\g<2>{sizes['ld_nh']}n", (ROOT / "spice" / "lna_rf.sp").read_text())
    assert count == 1, "no .param line with lg_h, ls_h and ld_h in lna_rf"
    path = folder / "lna_rf_search.sp"
    path.write_text(text)
    return path


def typical_rf_deck(folder, core="lna_core.sp"):
    """The rf bench at the typical corner of the limits, with the configuration's options and the leaf cells."""
    corner = gmid.corners()["typ"]
    options = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())["spice"]["options"]
    deck = (ROOT / "benches" / "rf.sp").read_text()
    deck = deck.replace("$ROOT/spice/lna_rf.sp", str(search_assembly(folder)))
    deck = deck.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    title, body = deck.split("\n", 1)
    header = [title, *ngspice.corner_lines(corner), f".param vdd={corner['vdd']:g}", f".option {options}"]
    files = [core if cell == "lna_core" else cell + ".sp" for cell in CELLS]
    header += [f".include {ROOT / 'spice' / name}" for name in [*files, "lna_core_wiring_none.sp"]]
    (folder / "rf.sp").write_text("\n".join(header) + "\n" + body)


def test_search_agrees_with_rf_bench(tmp_path):
    typical_rf_deck(tmp_path)
    ngspice.run(tmp_path, "rf.sp", minutes=5)
    bench = rf_post.reduce(tmp_path)
    predicted = json.loads((ROOT / "sizing" / "lna_sizes.json").read_text())["predicted"]
    for name in ("s21_db", "s22_db"):
        assert bench[name] == pytest.approx(predicted[name], abs=LIMIT_DB), name
    assert bench["s11_db"] == pytest.approx(predicted["s11_db"], abs=S11_LIMIT_DB)


# The finger-split copy stands for the extracted core, and the search centres S11 on it too
def test_search_agrees_with_rf_bench_on_fingers(tmp_path):
    typical_rf_deck(tmp_path, core="lna_core_fingers.sp")
    ngspice.run(tmp_path, "rf.sp", minutes=5)
    bench = rf_post.reduce(tmp_path)
    predicted = json.loads((ROOT / "sizing" / "lna_sizes.json").read_text())["predicted"]
    assert bench["s21_db"] == pytest.approx(predicted["s21_fingers_db"], abs=LIMIT_DB)
    assert bench["s11_db"] == pytest.approx(predicted["s11_fingers_db"], abs=S11_LIMIT_DB)
