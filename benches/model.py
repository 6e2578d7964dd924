import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import model, ngspice, raw, rfnet  # noqa: E402

DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "lna.osdi"
TONES = (6.4e9, 6.5e9, 6.6e9, 6.7e9)
WINDOW = (2e-9, 12e-9)
LEVELS_DBM = (-40, -35)
TEST_DBM = (-40, -30)
PAD_LOAD_F = 2.2e-12
PERIODS = 20


def ports(plot_path):
    plot = raw.plot(plot_path)
    return complex(plot.vector("v(rfout)")[0] / plot.vector("v(src1)")[0])


def write_design(folder, values):
    lines = ["* Values of the assembly and of the fits so far, written by benches/model.py"]
    lines += [f".param {name}={value:.6e}" for name, value in values.items()]
    (folder / "design.sp").write_text("\n".join(lines) + "\n")


def simulate(folder, deck, minutes=10):
    shutil.copy(DECKS / deck, folder / deck)
    ngspice.run(folder, deck, log=deck.replace(".sp", ".log"), minutes=minutes, osdi=[OSDI])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    if not OSDI.exists():
        raise model.ModelError(f"{OSDI} is missing; run make build")
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        if Path(os.environ[variable]).resolve() != (folder / name).resolve():
            shutil.copy(os.environ[variable], folder / name)
    shutil.copy(ROOT / "spice" / "lna_rf.sp", folder / "lna_rf.sp")
    stdcells = ngspice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    (folder / "stdcells.spice").write_text(f".include {stdcells}\n")
    figures = {}

    # BLOCK RUNS: CORE, PIN AND TAP
    design = model.design_values(ROOT / "spice" / "lna_rf.sp")
    write_design(folder, design)
    simulate(folder, "core_y.sp")
    simulate(folder, "pin_tap.sp")

    op = raw.plot(folder / "core_op.raw")
    core_current = float(np.real(op.vector("v(vdd)")[0] - op.vector("v(feed_drain)")[0])) / design["r_ld"]
    runs = [raw.plot(folder / f"core_y_{port}.raw") for port in ("in", "src", "drain", "out")]
    frequency, admittance = model.port_admittance(runs, ("in", "src", "drain", "out"),
                                                  ("vin", "vsrc", "vdrain", "vout"))
    core, fit_error = model.fit_core(frequency, admittance)
    drain_noise = float(np.real(raw.plot(folder / "core_noise.raw").vector("onoise_spectrum")[0]) ** 2)

    omega = 2 * np.pi * model.F0
    pin = {}
    for mode in ("receive", "test"):
        plot = raw.plot(folder / f"pin_tap_{mode}.raw")
        pin[mode] = (-complex(plot.vector("i(vpin)")[0]), -complex(plot.vector("i(vtap)")[0]))
    design.update(c_pin=design.pop("c_pad") + pin["receive"][0].imag / omega,
                  c_tap_receive=pin["receive"][1].imag / omega, g_tap_receive=pin["receive"][1].real,
                  c_tap_test=pin["test"][1].imag / omega, g_tap_test=pin["test"][1].real)

    params = dict(design, **core)
    params.update(s_id=model.channel_noise(core, drain_noise, temp_c), i_max=core_current, g_3=0.0)
    figures.update(core_ma=core_current * 1e3, fit_error=fit_error, gm_ms=core["g_m"] * 1e3)

    # MODEL IN THE RF PORTS
    (folder / "card.sp").write_text(model.card(params, corner, "benches/model.py"))
    simulate(folder, "model_ac.sp")
    gain = {mode: ports(folder / f"model_ac_{mode}.raw") for mode in ("receive", "test")}
    noise = raw.plot(folder / "model_noise.raw").vector("inoise_spectrum")[0]
    figures["s21_model_db"] = 20 * np.log10(abs(2 * gain["receive"]))
    figures["nf_model_db"] = float(rfnet.noise_figure(noise, temp_c))

    # LINEARITY FROM THE TRANSISTORS, THEN THE MODEL'S PROBE
    write_design(folder, params)
    simulate(folder, "two_tone.sp", minutes=20)
    simulate(folder, "model_two_tone.sp")
    intercepts = {}
    for name in ("two_tone", "model_two_tone"):
        levels = {level: model.tone_levels_dbm(raw.plot(folder / f"{name}_{-level}.raw"), "v(rfout)", *WINDOW, TONES)
                  for level in LEVELS_DBM}
        intercepts[name] = np.mean([model.intercept_dbm(level, levels[level]) for level in LEVELS_DBM])
        if name == "two_tone":
            lower = [(levels[level][0] + levels[level][3]) / 2 for level in LEVELS_DBM]
            figures["im3_slope"] = (lower[1] - lower[0]) / (LEVELS_DBM[1] - LEVELS_DBM[0])
    figures["iip3_blocks_dbm"] = intercepts["two_tone"]
    params["g_3"] = model.third_order(core, core_current, intercepts["model_two_tone"], intercepts["two_tone"])

    # DETECTOR FROM THE TEST PATH'S BLOCKS
    emf = [2 * np.sqrt(2 * model.Z0 * 1e-3 * 10 ** (level / 10)) for level in TEST_DBM]
    amplitudes = [abs(gain["test"]) * value for value in emf]
    write_design(folder, dict(params, tap_low=amplitudes[0], tap_high=amplitudes[1], f0=model.F0))
    simulate(folder, "detector.sp", minutes=20)
    op = raw.plot(folder / "detector_op.raw")
    rest = float(np.real(op.vector("v(xdet.rest)")[0]))
    resting = float(np.real(op.vector("v(det_out)")[0]))
    tran = raw.plot(folder / "detector_tran.raw")
    time, pad = np.real(tran.scale), np.real(tran.vector("v(atp)"))
    start = float(np.real(pad[0]))
    readings = [model.mean_level(time, pad, stop, PERIODS) for stop in (60e-9, 120e-9)]
    rises = [reading - start for reading in readings]
    k_det, a_sat = model.detector_law(amplitudes, rises)
    settling = model.settling_time(time, pad, 60e-9, readings[0], readings[1])
    params.update(v_rest=rest, v_offset=resting - rest, k_det=k_det, a_sat=min(a_sat, 1e3), tau_det=settling)
    figures.update(rise_blocks_mv=(readings[1] - readings[0]) * 1e3, det_settling_ns=settling * 1e9)

    # FINAL MODEL
    (folder / "card.sp").write_text(model.card(params, corner, "benches/model.py"))
    simulate(folder, "model_two_tone.sp")
    levels = {level: model.tone_levels_dbm(raw.plot(folder / f"model_two_tone_{-level}.raw"), "v(rfout)", *WINDOW,
                                           TONES) for level in LEVELS_DBM}
    figures["iip3_dbm"] = np.mean([model.intercept_dbm(level, levels[level]) for level in LEVELS_DBM])

    # WHOLE TRANSISTOR CIRCUIT
    simulate(folder, "whole_ac.sp")
    figures["s21_transistors_db"] = 20 * np.log10(abs(2 * ports(folder / "whole_ac.raw")))
    noise = raw.plot(folder / "whole_noise.raw").vector("inoise_spectrum")[0]
    figures["nf_transistors_db"] = float(rfnet.noise_figure(noise, temp_c))
    figures["s21_err_db"] = abs(figures["s21_model_db"] - figures["s21_transistors_db"])
    figures["nf_err_db"] = figures["nf_model_db"] - figures["nf_transistors_db"]

    for name, value in figures.items():
        if not np.isfinite(value):
            raise model.ModelError(f"{name} is {value}")
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, raw.RawError, RuntimeError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
