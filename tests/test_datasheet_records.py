import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_records  # noqa: E402

CARD = """* Parameters of model/lna.va at typ
.subckt lna_model rfin rfout atp test=0
nlna rfin rfout atp lna_card test={test}
.model lna_card lna
+ g_ds1=1.000000e-02
+ g_m=4.000000e-02
+ g_ds2=9.000000e-04
.ends lna_model
"""


# SCALED CARD
def test_scaled_card_moves_g_m_alone():
    text, g_m = datasheet_records.scaled_card(CARD, 0.75)
    assert g_m == pytest.approx(0.03)
    assert "+ g_m=3.000000e-02" in text
    assert "+ g_ds1=1.000000e-02" in text and "+ g_ds2=9.000000e-04" in text
    assert "scaled by 0.750000" in text.splitlines()[0]


def test_scaled_card_without_g_m_fails():
    with pytest.raises(RuntimeError):
        datasheet_records.scaled_card(CARD.replace("+ g_m=4.000000e-02\n", ""), 0.75)


# PRINTED FIGURES
def test_printed_takes_the_last_echo(tmp_path):
    (tmp_path / "run.log").write_text("rise_mv = 12.5\npad40 = 1\nrise_mv = 19.25\n")
    assert datasheet_records.printed(tmp_path, "rise_mv") == 19.25


@pytest.mark.parametrize("log", ["pad40 = 1\n", "rise_mv = nan\n", "xrise_mv = 3\n"])
def test_printed_missing_or_not_finite_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(RuntimeError):
        datasheet_records.printed(tmp_path, "rise_mv")


def test_printed_without_a_log_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet_records.printed(tmp_path, "rise_mv")


# RELEASE WAVEFORM
def test_release_is_timed_from_the_release(monkeypatch, tmp_path):
    class Plot:
        scale = np.array([0.0, 200e-9, 1200e-9])

        def vector(self, name):
            assert name == "i(l.xdut.ls)"
            return np.array([0.0, 0.0, 1e-3])

    monkeypatch.setattr(datasheet_records.raw, "plot", lambda path: Plot())
    current = datasheet_records.release(tmp_path)
    grid = datasheet_records.RELEASE_GRID
    assert current[np.argmin(np.abs(grid))] == pytest.approx(0.0)
    assert current[np.argmin(np.abs(grid - 500e-9))] == pytest.approx(0.5e-3)
    assert current[-1] == pytest.approx(1e-3)
