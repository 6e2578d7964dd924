import shutil
from pathlib import Path

import numpy as np
import pytest

from lna import buffer, gmid, ngspice, raw

ROOT = Path(__file__).resolve().parent.parent
KNOWN = ROOT / "tests" / "cases" / "buffer_known.sp"

# The same capacitor and resistor as the known case, measured without AC: the resistor from the
# current at 0.1 V, the capacitor from the current of a 1 V/ns ramp.
REFERENCE = """known load by DC and transient
{corner}
vr rp 0 dc 0.1
xr rp 0 0 rppd w=1u l=20u
vc cp 0 pwl(0 0 2n 2)
xc cp 0 cap_cmim w=10u l=10u
.control
op
print i(vr)
tran 1p 2n
meas tran ic avg i(vc) from=1n to=2n
print ic
.endc
.end
"""


@pytest.fixture(scope="module")
def corner():
    return gmid.corners()["typ"]


@pytest.fixture(scope="module")
def known(tmp_path_factory, corner):
    folder = tmp_path_factory.mktemp("known")
    table = buffer.characterise("typ", corner, folder, cells={"lna_buf": KNOWN})
    return folder, table


@pytest.fixture(scope="module")
def reference(tmp_path_factory, corner):
    folder = tmp_path_factory.mktemp("reference")
    (folder / "reference.sp").write_text(REFERENCE.format(corner="\n".join(ngspice.corner_lines(corner))))
    text = ngspice.run(folder, "reference.sp")
    values = {}
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("i(vr)", "ic"):
            values[words[0]] = float(words[1])
    assert set(values) == {"i(vr)", "ic"}, text
    return 0.1 / -values["i(vr)"], -values["ic"] / 1e9


def test_known_load(known, reference):
    _, table = known
    resistance, capacitance = reference
    assert 100e-15 < capacitance < 200e-15 and 2e3 < resistance < 10e3
    # The resistor's own substrate capacitance lifts its conductance by about 1 % at 6.5 GHz.
    for state in buffer.STATES:
        for frequency in (1e9, gmid.F0):
            found_capacitance, found_conductance = buffer.at(table, frequency)[state]
            assert found_capacitance == pytest.approx(capacitance, rel=0.01), (state, frequency)
            assert found_conductance == pytest.approx(1 / resistance, rel=0.02), (state, frequency)


def test_grid_and_file(known, corner):
    folder, table = known
    assert np.allclose(table["freq"], np.linspace(*gmid.FREQUENCIES))
    assert table["temp_c"] == corner["temp"]
    with np.load(folder / "typ_buffer.npz") as saved:
        assert set(saved.files) == {"freq", "y_receive", "y_test", "temp_c"}
        assert np.iscomplexobj(saved["y_receive"]) and np.iscomplexobj(saved["y_test"])


def test_missing_raw_file(known, corner, tmp_path):
    folder, _ = known
    copy = shutil.copytree(folder / "typ_buffer", tmp_path / "run")
    (copy / "buffer.raw").unlink()
    with pytest.raises(raw.RawError, match="raw file missing"):
        buffer.reduce(raw.read(copy / "buffer.raw"), corner)


def test_garbled_raw_file(known, corner, tmp_path):
    folder, _ = known
    copy = shutil.copytree(folder / "typ_buffer", tmp_path / "run")
    path = copy / "buffer.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 160])
    with pytest.raises(raw.RawError, match="binary data short"):
        buffer.reduce(raw.read(path), corner)
    path.write_bytes(b"garbage" + blob)
    with pytest.raises(raw.RawError, match="not an ngspice raw file"):
        buffer.reduce(raw.read(path), corner)


def test_one_plot_missing(known, corner):
    folder, _ = known
    plots = raw.read(folder / "typ_buffer" / "buffer.raw")
    with pytest.raises(raw.RawError, match="1 plots, 2 expected"):
        buffer.reduce(plots[:1], corner)
