import os
import re
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna import ngspice, raw, rfnet

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "rf.sp"
POST = ROOT / "benches" / "rf_post.py"
BAND = (6.25e9, 6.75e9)


def run_bench(folder, dut, temp_c):
    """benches/rf.sp around a stand-in lna_rf, with the header that signoff gives it at the typical corner."""
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = BENCH.read_text().splitlines()
    body = os.path.expandvars("\n".join(body).replace("$ROOT/spice/lna_rf.sp", str(dut)))
    header = [f".lib {ngspice.models()}/cornerMOSlv.lib mos_tt", f".temp {temp_c}", ".param vdd=1.2"]
    (folder / "rf.sp").write_text("\n".join([title, *header, body]) + "\n")
    ngspice.run(folder, "rf.sp")
    return folder


def post(folder):
    done = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done, figures


def figures_of(folder):
    done, figures = post(folder)
    assert done.returncode == 0, done.stderr
    return figures


# MATCHED 6 DB ATTENUATOR
@pytest.fixture(scope="module")
def attenuator(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("attenuator"), CASES / "rf_attenuator.sp", 27)


@pytest.mark.parametrize("temp_c, nf_db", [(-40, 5.31), (27, 6.11), (85, 6.70), (16.85, 6.00)])
def test_attenuator(tmp_path, temp_c, nf_db):
    figures = figures_of(run_bench(tmp_path, CASES / "rf_attenuator.sp", temp_c))
    assert figures["bench_temp_c"] == pytest.approx(temp_c, abs=1e-6)
    assert figures["s21_db"] == pytest.approx(-6.00, abs=0.01)
    assert figures["nf_db"] == pytest.approx(nf_db, abs=0.02)


def test_attenuator_matched(attenuator):
    figures = figures_of(attenuator)
    assert figures["s21_test_db"] == pytest.approx(-6.00, abs=0.01)
    assert figures["s12_db"] > -6.5  # reciprocal: S12 near S21 across the band


# ASYMMETRIC TWO-PORT, BOTH WAYS ROUND
def asymmetric(frequency, swapped):
    """S-parameters of tests/cases/rf_asymmetric.sp with the bench's 150 fF mixer load at rfout."""
    omega = 2 * np.pi * frequency
    y = np.zeros((len(frequency), 2, 2), complex)
    y[:, 0, 0] = 1 / 100 + 1j * omega * 0.3e-12 + 1 / 2000
    y[:, 0, 1] = -1 / 2000
    y[:, 1, 0] = 40e-3 - 1 / 2000
    y[:, 1, 1] = 1 / 75 + 1 / (1j * omega * 3e-9) + 1 / 2000
    if swapped:
        y = y[:, ::-1, ::-1].copy()
    y[:, 1, 1] += 1j * omega * 150e-15
    unit = np.eye(2)
    return (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)


@pytest.mark.parametrize("swapped", [False, True])
def test_ports_in_both_orders(tmp_path, swapped):
    case = CASES / ("rf_asymmetric_swapped.sp" if swapped else "rf_asymmetric.sp")
    figures = figures_of(run_bench(tmp_path, case, 27))
    frequency = np.linspace(0.1e9, 20e9, 399)
    expected = rfnet.db(asymmetric(frequency, swapped))
    band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    f0 = int(np.argmin(abs(frequency - 6.5e9)))
    assert figures["s21_db"] == pytest.approx(expected[f0, 1, 0], abs=0.01)
    assert figures["s11_db"] == pytest.approx(expected[band, 0, 0].max(), abs=0.01)
    assert figures["s22_db"] == pytest.approx(expected[band, 1, 1].max(), abs=0.01)
    assert figures["s12_db"] == pytest.approx(expected[band, 0, 1].max(), abs=0.01)

    # The forward gain is +2.9 dB one way round and -36 dB the other.
    if swapped:
        assert figures["s21_db"] < -30 and figures["s12_db"] > 0
    else:
        assert figures["s21_db"] > 2 and figures["s12_db"] < -30


def test_band_worst_at_either_edge():
    frequency = np.linspace(0.1e9, 20e9, 399)
    band = (frequency >= BAND[0] - 1) & (frequency <= BAND[1] + 1)
    forward, reverse = rfnet.db(asymmetric(frequency, False)), rfnet.db(asymmetric(frequency, True))

    # The worst point of the band lies at its top edge for one port and at its bottom edge for the other.
    assert np.argmax(forward[band, 0, 0]) == band.sum() - 1
    assert np.argmax(forward[band, 1, 1]) == 0
    assert np.argmax(reverse[band, 0, 0]) == 0
    assert np.argmax(reverse[band, 1, 1]) == band.sum() - 1


# NOISE FACTOR
def test_noise_factor_source_at_290_k():
    # An ideal noiseless two-port at 85 C: its input noise is the source resistor's at 358.15 K, so F = 1.
    source = np.sqrt(4 * rfnet.BOLTZMANN * 358.15 * 50)
    assert rfnet.noise_factor(source, 85) == pytest.approx(1.0, abs=1e-12)
    assert rfnet.noise_factor(source, 16.85) == pytest.approx(358.15 / 290, rel=1e-9)
    with pytest.raises(rfnet.ReductionError):
        rfnet.noise_factor(float("nan"), 27)


# BROKEN RAW FILES
def broken_copy(attenuator, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(attenuator, folder)
    return folder


def replace_header(path, old, new):
    blob = path.read_bytes()
    cut = blob.index(b"Binary:\n")
    header = blob[:cut]
    assert old.encode() in header
    path.write_bytes(header.replace(old.encode(), new.encode()) + blob[cut:])


def assert_fails(folder, message):
    done, figures = post(folder)
    assert done.returncode != 0
    assert not figures
    assert re.search(message, done.stderr), done.stderr


def test_intact_copy_passes(attenuator, tmp_path):
    assert figures_of(broken_copy(attenuator, tmp_path))["s21_db"] == pytest.approx(-6.0, abs=0.01)


def test_missing_raw_file(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    (folder / "rf_rx_noise.raw").unlink()
    assert_fails(folder, r"rf_rx_noise\.raw: raw file missing")


def test_short_raw_file(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    path = folder / "rf_rx_port1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert_fails(folder, r"rf_rx_port1\.raw: binary data short by 100 bytes")


def test_garbled_raw_file(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    path = folder / "rf_rx_port2.raw"
    blob = bytearray(path.read_bytes())
    blob[:40] = bytes(range(200, 240))
    path.write_bytes(bytes(blob))
    assert_fails(folder, r"rf_rx_port2\.raw: not an ngspice raw file")


def test_garbled_header(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    replace_header(folder / "rf_test_port1.raw", "No. Points:", "No. Pnts:")
    assert_fails(folder, r"rf_test_port1\.raw: header lacks a valid 'no. points'")


def test_nan_in_raw_file(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    path = folder / "rf_rx_port1.raw"
    blob = bytearray(path.read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    names = raw.plot(path).names
    offset = start + 16 * (5 * len(names) + names.index("v(rfout)"))  # point 5, real part of v(rfout)
    blob[offset:offset + 8] = struct.pack("<d", float("nan"))
    path.write_bytes(bytes(blob))
    assert_fails(folder, r"rf_rx_port1\.raw: vector v\(rfout\) .* NaN")


def test_missing_vector(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    replace_header(folder / "rf_rx_port2.raw", "v(src2)", "v(srcx)")
    assert_fails(folder, r"rf_rx_port2\.raw: plot 'AC Analysis' has no vector v\(src2\)")


def test_wrong_port_driven(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    shutil.copy(folder / "rf_rx_port1.raw", folder / "rf_rx_port2.raw")
    assert_fails(folder, r"port 2 is not driven")


def test_missing_noise_temperature(attenuator, tmp_path):
    folder = broken_copy(attenuator, tmp_path)
    replace_header(folder / "rf_rx_op.raw", "v(temp_c)", "v(temp_x)")
    assert_fails(folder, r"rf_rx_op\.raw: plot 'Operating Point' has no vector v\(temp_c\)")


# GATE SHARES OF M1 AND M2
def gate_noise(amplitudes):
    names = ["frequency", "onoise_spectrum", *amplitudes]
    data = np.array([[6.5e9, 1.0, *amplitudes.values()]])
    return raw.Plot("noise.raw", "Noise Spectral Density Curves", False, names, data)


def rf_post_module():
    sys.path.insert(0, str(POST.parent))
    import rf_post
    return rf_post


def test_extracted_groups_find_m2_on_either_gate_net(tmp_path):
    (tmp_path / "cells.spice").write_text("\n".join([
        ".subckt lna_bias a b", "X9 a vcas b b sg13_lv_nmos w=1u l=0.13u", ".ends lna_bias",
        ".subckt lna_core in gate_bias src drain out vcas vss",
        "X0 mid gate src vss sg13_lv_nmos w=1.84u l=0.13u m=20",
        "X2 drain gate_m2 mid vss sg13_lv_nmos w=1.84u l=0.13u m=10",
        "X4 mid vcas drain vss sg13_lv_nmos w=1.84u l=0.13u m=20",
        "X1 gate_bias gate vss rppd l=19.22u w=0.5u", "Rdrawn_gate_m2 gate_m2 vcas 2.931", ".ends lna_core"]) + "\n")
    groups = rf_post_module().extracted_groups(tmp_path)
    assert groups == {"m1": [".xcore.x0."], "m2": [".xcore.x2.", ".xcore.x4."], "r2": [".xcore.x1."]}


@pytest.mark.parametrize("m1, m2", [(0.04, 0.01), (0.01, 0.04)])
def test_card_gate_shares_apart(m1, m2):
    noise = gate_noise({
        "onoise_n.xdut.xcore.x0.nsg13_lv_nmos_rgate": np.sqrt(m1),
        "onoise_n.xdut.xcore.x0.nsg13_lv_nmos_idid": 0.5,
        "onoise_n.xdut.xcore.x2.nsg13_lv_nmos_rgate": np.sqrt(m2),
        "onoise_n.xdut.xcore.x20.nsg13_lv_nmos_rgate": np.sqrt(0.02),
        "onoise_n.xdut.xbias.x2.nsg13_lv_nmos_rgate": np.sqrt(0.09),
        "onoise_r.xdut.xcore.rdrawn_gate_m2": np.sqrt(0.005),
    })
    shares = rf_post_module().card_gate_shares(noise, {"m1": (".xcore.x0.", ".xcore.x20."), "m2": (".xcore.x2.",)})
    assert shares["m1"] == pytest.approx(m1 + 0.02, rel=1e-12)
    assert shares["m2"] == pytest.approx(m2, rel=1e-12)
    assert rfnet.part_share(noise, "_rgate") == pytest.approx(m1 + m2 + 0.11, rel=1e-12)
