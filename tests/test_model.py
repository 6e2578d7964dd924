from pathlib import Path

import numpy as np
import pytest

from lna import model

ROOT = Path(__file__).resolve().parent.parent


class Plot:
    def __init__(self, scale, vectors, path="synthetic"):
        self.scale = np.asarray(scale)
        self.vectors = vectors
        self.path = path

    def vector(self, name):
        return np.asarray(self.vectors[name])


# ASSEMBLY VALUES
def test_design_values_of_the_assembly():
    values = model.design_values(ROOT / "spice" / "lna_rf.sp")
    omega = 2 * np.pi * 6.5e9
    assert values["l_g"] == pytest.approx(2.390e-9)
    assert values["r_lg"] == pytest.approx(omega * 2.390e-9 / 10 + 0.102)
    assert values["r_ls"] == pytest.approx(omega * 0.2663e-9 / 10 + 0.239)
    assert values["c_pad"] == pytest.approx(48.1e-15 + 3.81e-15)
    assert values["c_rfout_wire"] == pytest.approx(10.8e-15 + 0.62e-15)


def test_design_values_need_every_part(tmp_path):
    text = (ROOT / "spice" / "lna_rf.sp").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith("cpad ")]
    (tmp_path / "lna_rf.sp").write_text("\n".join(lines))
    with pytest.raises(model.ModelError, match="cpad"):
        model.design_values(tmp_path / "lna_rf.sp")


def test_design_values_reject_a_garbled_value(tmp_path):
    text = (ROOT / "spice" / "lna_rf.sp").read_text().replace("Cpad rfin vss 48.1f", "Cpad rfin vss 48.1q")
    (tmp_path / "lna_rf.sp").write_text(text)
    with pytest.raises(ValueError):
        model.design_values(tmp_path / "lna_rf.sp")


# PORT ADMITTANCE
def test_port_admittance_undoes_the_port_voltages():
    wanted = np.array([[2.0 + 1j, -0.5], [3.0, 1.0 - 2j]]) * 1e-3
    applied = np.array([[1.0, 0.2], [-0.1, 0.9]])
    currents = wanted @ applied
    plots = [Plot([6.5e9], {"i(va)": [-currents[0, column]], "i(vb)": [-currents[1, column]],
                            "v(a)": [applied[0, column]], "v(b)": [applied[1, column]]}) for column in range(2)]
    _, found = model.port_admittance(plots, ("a", "b"), ("va", "vb"))
    assert np.allclose(found[0], wanted)


def test_port_admittance_needs_a_run_for_every_port():
    with pytest.raises(model.ModelError):
        model.port_admittance([Plot([6.5e9], {})], ("a", "b"), ("va", "vb"))


# CORE FIT
def test_core_fit_recovers_a_known_core():
    known = {name: value * factor for (name, value), factor
             in zip(model.CORE_START.items(), np.linspace(0.8, 1.25, len(model.CORE)))}
    frequency = np.linspace(5.5e9, 7.5e9, 11)
    params, error = model.fit_core(frequency, model.core_admittance(known, 2 * np.pi * frequency))
    assert error < 1e-6
    fitted = model.core_admittance(params, 2 * np.pi * 6.5e9)[0]
    assert np.allclose(fitted, model.core_admittance(known, 2 * np.pi * 6.5e9)[0], rtol=1e-6, atol=1e-12)
    for name in ("g_m", "c_gs", "r_gate", "c_out"):
        assert params[name] == pytest.approx(known[name], rel=1e-3)


def test_core_admittance_of_cout_alone():
    params = {name: 0.0 for name in model.CORE}
    params.update(r_gate=1.0, c_out=100e-15, c_mid=1e-15, g_ds1=1e-3)
    y = model.core_admittance(params, 2 * np.pi * 1e9)[0]
    assert y[2, 3] == pytest.approx(-2j * np.pi * 1e9 * 100e-15)
    assert y[3, 3] == pytest.approx(2j * np.pi * 1e9 * 100e-15)


# NOISE
def test_channel_noise_of_a_plain_cascode():
    # With no Cgd, lag or M1 output conductance, the shorted drain sees the channel through the
    # cascode node's divider and the gate resistance through Cgs and gm.
    params = {name: 0.0 for name in model.CORE}
    params.update(r_gate=10.0, c_gs=150e-15, g_m=0.04, c_mid=200e-15, g_ds2=1e-3, c_out=100e-15)
    omega = 2 * np.pi * 6.5e9
    cascode = abs((0.04 + 1e-3) / (0.04 + 1e-3 + 1j * omega * 200e-15)) ** 2
    gate = 4 * model.BOLTZMANN * 298.15 / 10.0 * abs(0.04 / (1 / 10.0 + 1j * omega * 150e-15)) ** 2 * cascode
    channel = 3e-22
    assert model.channel_noise(params, channel * cascode + gate, 25.0) == pytest.approx(channel, rel=1e-9)


def test_channel_noise_below_the_gate_resistance_fails():
    with pytest.raises(model.ModelError):
        model.channel_noise(dict(model.CORE_START), 1e-30, 25.0)


# TWO TONES
def two_tone_plot(a1, a3, amplitude, step=1e-12, stop=12e-9, start=0.0):
    time = np.arange(start, stop + step / 2, step)
    tone = amplitude * (np.cos(2 * np.pi * 6.5e9 * time) + np.cos(2 * np.pi * 6.6e9 * time))
    return Plot(time, {"v(rfout)": a1 * tone + a3 * tone ** 3})


def test_intercept_of_a_known_cubic():
    a1, a3 = 4.0, -2.0
    level = -40.0
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (level / 10))
    levels = model.tone_levels_dbm(two_tone_plot(a1, a3, amplitude), "v(rfout)", 2e-9, 12e-9,
                                   (6.4e9, 6.5e9, 6.6e9, 6.7e9))
    wanted = 10 * np.log10(4 / 3 * a1 / abs(a3) / (2 * 50) / 1e-3)
    assert model.intercept_dbm(level, levels) == pytest.approx(wanted, abs=0.01)
    assert levels[1] - level == pytest.approx(20 * np.log10(a1), abs=0.01)


def test_intercept_is_the_same_with_the_sidebands_swapped():
    levels = np.array([-90.0, -20.0, -21.0, -94.0])
    assert model.intercept_dbm(-40, levels) == pytest.approx(model.intercept_dbm(-40, levels[::-1]))
    assert model.intercept_dbm(-40, levels) == pytest.approx(-40 + (-20.5 + 92) / 2)


def test_tone_levels_need_a_uniform_step():
    plot = two_tone_plot(1.0, 0.0, 0.01)
    plot.scale = plot.scale.copy()
    plot.scale[100:] += 0.5e-12
    with pytest.raises(model.ModelError, match="uniform"):
        model.tone_levels_dbm(plot, "v(rfout)", 2e-9, 12e-9, (6.5e9,))


def test_tone_levels_need_whole_periods():
    with pytest.raises(model.ModelError, match="whole number"):
        model.tone_levels_dbm(two_tone_plot(1.0, 0.0, 0.01), "v(rfout)", 2e-9, 12e-9, (6.55e9,))


def test_tone_levels_need_the_whole_window():
    with pytest.raises(model.ModelError, match="cover"):
        model.tone_levels_dbm(two_tone_plot(1.0, 0.0, 0.01, stop=10e-9), "v(rfout)", 2e-9, 12e-9, (6.5e9,))


def test_third_order_moves_the_intercept():
    params = {"g_m": 0.04}
    saturation = 0.04 ** 3 / (3 * 4e-3 ** 2)
    assert model.third_order(params, 4e-3, -5.0, -5.0) == pytest.approx(0.0, abs=1e-12)
    assert model.third_order(params, 4e-3, -5.0, -15.0) == pytest.approx(9 * saturation)
    assert model.third_order(params, 4e-3, -5.0, -2.0) < 0


# DETECTOR
def test_detector_law_recovers_its_constants():
    k, saturation = 8.0, 0.3
    amplitudes = (0.02, 0.07)
    rises = [k * a ** 2 / (1 + a ** 2 / saturation ** 2) for a in amplitudes]
    found = model.detector_law(amplitudes, rises)
    assert found == pytest.approx((k, saturation))


def test_detector_law_without_compression():
    k, saturation = model.detector_law((0.02, 0.07), (8.0 * 0.02 ** 2, 8.2 * 0.07 ** 2))
    assert k == pytest.approx(8.0)
    assert saturation == np.inf


@pytest.mark.parametrize("amplitudes, rises", [((0.07, 0.02), (1e-3, 2e-3)), ((0.02, 0.07), (-1e-3, 2e-3))])
def test_detector_law_rejects_readings_out_of_order(amplitudes, rises):
    with pytest.raises(model.ModelError):
        model.detector_law(amplitudes, rises)


def test_settling_time_of_a_known_step():
    time = np.arange(0, 120e-9, 10e-12)
    tau = 6e-9
    values = 0.3 + 0.02 * np.where(time > 60e-9, 1 - np.exp(-(time - 60e-9) / tau), 0)
    values += 1e-3 * np.sin(2 * np.pi * 13e9 * time)
    assert model.settling_time(time, values, 60e-9, 0.3, 0.32) == pytest.approx(tau, rel=0.03)


def test_settling_time_never_reached():
    time = np.arange(0, 120e-9, 10e-12)
    with pytest.raises(model.ModelError):
        model.settling_time(time, np.full_like(time, 0.3), 60e-9, 0.3, 0.32)


# CARD
def test_card_reads_back():
    params = {"g_m": 0.039, "c_rev": -3.3e-15}
    path = ROOT / "build" / "test_card.sp"
    path.parent.mkdir(exist_ok=True)
    path.write_text(model.card(params, "typ", "a test"))
    assert model.read_card(path) == pytest.approx(params)


def test_mean_level_over_whole_periods():
    time = np.arange(0, 60e-9, 10e-12)
    values = 0.3 + 0.01 * np.sin(2 * np.pi * 6.5e9 * time) + np.where(time > 50e-9, 0.02, 0.0)
    assert model.mean_level(time, values, 60e-9 - 10e-12) == pytest.approx(0.32, abs=2e-4)
    with pytest.raises(model.ModelError):
        model.mean_level(time, values, -1e-9)
