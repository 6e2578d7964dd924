import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import model, ngspice, raw, rfnet  # noqa: E402

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
SAMPLES = 8
TESTER = ("typ", "slow_hot", "fast_cold")  # slow_cold is slow_hot's process and passives at 25 C, 1.2 V
TESTER_AT = ["--at", "temp=25", "--at", "vdd=1.2"]
TESTER_SUFFIX = "_temp_25.0_vdd_1.2"
TESTER_NAMES = {"typ": "tt", "slow_hot": "ss, wcs passives", "fast_cold": "ff, bcs passives"}
LOW_GAIN_DB = 12.0
TONES_DBM = (-40, -30)
PAD_STOP = 60e-9
PERIODS = 20
RELEASE = 200e-9
RELEASE_GRID = np.arange(-50e-9, 1000e-9 + 1e-12, 5e-9)
OSDI = ROOT / "build" / "model" / "lna.osdi"
SIGNOFF = ROOT / "build" / "signoff"
WORK = ROOT / "build" / "datasheet"

# RUNS
# signoff sim empties a bench's folder before it runs, so each step's runs are copied to a folder
# of their own under build/datasheet. testpath runs the 8 samples of its row at the tester's
# conditions as well.
STEPS = {
    "sweep": ("benches/datasheet.toml", "sweep", CORNERS, []),
    "sweep_tester": ("benches/datasheet.toml", "sweep", TESTER, TESTER_AT),
    "release": ("benches/datasheet.toml", "release", CORNERS, []),
    "model_tester": ("signoff/lna.toml", "model", ("typ",), TESTER_AT),
    "rf": ("signoff/lna.toml", "rf", CORNERS, ["--samples", str(SAMPLES)]),
    "testpath_tester": ("signoff/lna.toml", "testpath", TESTER, TESTER_AT + ["--samples", str(SAMPLES)]),
    "testpath": ("signoff/lna.toml", "testpath", CORNERS, ["--samples", str(SAMPLES)]),
}

# MODEL DECKS
# The ports of the rf bench for S21, and the tone of the testpath bench for the pad.
MODEL_AC = """* model_ac: S21 of the model at 6.5 GHz
.include header.spice
.include {card}
v1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
rport2 rfout 0 50
cmixer rfout 0 150f
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg
xlna rfin rfout atp lna_model test=0
.control
set num_threads=1
ac lin 1 6.5e9 6.5e9
write {name}.raw v(rfout) v(src1)
.endc
.end
"""

MODEL_PAD = """* model_pad: pad level of the model in test mode with a 6.5 GHz tone
.include header.spice
.include {card}
.param p_tone=-40
vtone tone 0 sin(0 {{2*sqrt(2*50*1e-3*pwr(10, p_tone/10))}} 6.5e9)
rsource tone rfin 50
rload rfout 0 50
cmixer rfout 0 150f
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg
xlna rfin rfout atp lna_model test=1
.control
set num_threads=1
save v(atp)
{sweep}
.endc
.end
"""


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def simulate(jobs):
    WORK.mkdir(parents=True, exist_ok=True)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    (WORK / "run.txt").write_text(f"{commit}{' with local changes' if dirty else ''}\n")
    for step, (config, bench, corners, extra) in STEPS.items():
        subprocess.run(["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(jobs), *extra],
                       cwd=ROOT, check=True)
        shutil.rmtree(WORK / step, ignore_errors=True)
        shutil.copytree(SIGNOFF / f"{Path(config).stem}.sim.{bench}" / "spec" / bench, WORK / step)


def run_folder(step, place):
    folder = WORK / step / place
    if not folder.is_dir():
        raise RuntimeError(f"{folder} is missing")
    return folder


def printed(folder, name):
    """The last figure that a deck echoed as name = value."""
    found = re.findall(rf"^{name} = (\S+)$", (folder / "run.log").read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise RuntimeError(f"{folder}: run.log prints no {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise RuntimeError(f"{folder}: {name} is {value}")
    return value


def s21_at(folder, prefix):
    network = rfnet.network(raw.plot(folder / f"{prefix}port1.raw"), raw.plot(folder / f"{prefix}port2.raw"))
    return float(rfnet.db(network.s)[rfnet.at(network, model.F0), 1, 0])


# S-PARAMETERS AND NOISE AGAINST FREQUENCY
def sweep(folder):
    network = rfnet.network(raw.plot(folder / "sweep_port1.raw"), raw.plot(folder / "sweep_port2.raw"))
    noise = raw.plot(folder / "sweep_noise.raw")
    if not np.allclose(np.real(noise.scale), network.f):
        raise RuntimeError(f"{folder}: noise and AC grids differ")
    temp_c = rfnet.bench_temperature(raw.plot(folder / "sweep_op.raw"))
    nf = rfnet.noise_figure(np.real(noise.vector("inoise_spectrum")), temp_c)
    return network.f, rfnet.db(network.s), nf


# CORE CURRENT AFTER PD RELEASE
def release(folder):
    plot = raw.plot(folder / "release.raw")
    time = np.real(plot.scale)
    current = np.real(plot.vector("i(l.xdut.ls)"))
    return np.interp(RELEASE + RELEASE_GRID, time, current)


# MODEL AT THE TESTER'S CONDITIONS
def model_s21(folder, card):
    name = f"ac_{Path(card).stem}"
    (folder / f"{name}.sp").write_text(MODEL_AC.format(card=card, name=name))
    ngspice.run(folder, f"{name}.sp", log=f"{name}.log", minutes=2, osdi=[OSDI])
    plot = raw.plot(folder / f"{name}.raw")
    return float(20 * np.log10(abs(2 * plot.vector("v(rfout)")[0] / plot.vector("v(src1)")[0])))


def model_pads(folder, card):
    name = f"pad_{Path(card).stem}"
    lines = []
    for level in TONES_DBM:
        lines += [f"alterparam p_tone={level}", "reset", f"tran 10p {PAD_STOP:g} 0 10p",
                  f"write {name}_{-level}.raw v(atp)"]
    (folder / f"{name}.sp").write_text(MODEL_PAD.format(card=card, sweep="\n".join(lines)))
    ngspice.run(folder, f"{name}.sp", log=f"{name}.log", minutes=5, osdi=[OSDI])
    levels = []
    for level in TONES_DBM:
        plot = raw.plot(folder / f"{name}_{-level}.raw")
        time, pad = np.real(plot.scale), np.real(plot.vector("v(atp)"))
        levels.append(model.mean_level(time, pad, PAD_STOP, PERIODS))
    return levels


def scaled_card(text, scale):
    """The card with g_m times scale, and its title saying so."""
    match = re.search(r"^\+ g_m=(\S+)$", text, re.MULTILINE)
    if not match:
        raise RuntimeError("the card has no g_m")
    g_m = float(match.group(1)) * scale
    lines = text.splitlines()
    lines[0] = f"* The fitted card at typ, 25 C, 1.2 V with g_m scaled by {scale:.6f}, written by scripts/datasheet_records.py"
    text = "\n".join(lines) + "\n"
    match = re.search(r"^\+ g_m=(\S+)$", text, re.MULTILINE)
    return text[:match.start()] + f"+ g_m={g_m:.6e}" + text[match.end():], g_m


def low_gain_part():
    fit = run_folder("model_tester", "typ" + TESTER_SUFFIX)
    folder = WORK / "model"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(fit / "header.spice", folder / "header.spice")
    nominal = (fit / "card.sp").read_text()
    (folder / "nominal.sp").write_text(nominal)

    def excess(scale):
        text, _ = scaled_card(nominal, scale)
        (folder / "scaled.sp").write_text(text)
        return model_s21(folder, "scaled.sp") - LOW_GAIN_DB

    scale = brentq(excess, 0.2, 1.0, xtol=1e-5)
    text, g_m = scaled_card(nominal, scale)
    (folder / "scaled.sp").write_text(text)
    nominal_g_m = model.read_card(folder / "nominal.sp")["g_m"]
    return {
        "nominal": (model_s21(folder, "nominal.sp"), model_pads(folder, "nominal.sp"), nominal_g_m),
        "low_gain": (model_s21(folder, "scaled.sp"), model_pads(folder, "scaled.sp"), g_m),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reduce-only", action="store_true", help="reduce the last runs under build/datasheet again")
    parser.add_argument("--out", default=str(ROOT / "doc" / "records"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    if not args.reduce_only:
        simulate(args.jobs)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    run = (f"scripts/datasheet_records.py, runs on {(WORK / 'run.txt').read_text().strip()}, reduced on {commit}"
           f"{' with local changes' if dirty else ''}")

    # S21, S11, S22 AND NF AGAINST FREQUENCY
    with open(out / "datasheet_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {run}, from signoff sim benches/datasheet.toml sweep, every drawn block "
                         "extracted, receive mode"])
        writer.writerow(["corner", "frequency_ghz", "s21_db", "s11_db", "s22_db", "s12_db", "nf_db"])
        for corner in CORNERS:
            frequency, s_db, nf = sweep(run_folder("sweep", corner))
            for index, point in enumerate(frequency):
                writer.writerow([corner, f"{point / 1e9:.3f}", f"{s_db[index, 1, 0]:.3f}", f"{s_db[index, 0, 0]:.3f}",
                                 f"{s_db[index, 1, 1]:.3f}", f"{s_db[index, 0, 1]:.3f}", f"{nf[index]:.3f}"])

    # PAD RISE AGAINST S21 OVER CORNERS AND SAMPLES
    with open(out / "datasheet_rise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {run}, from signoff sim signoff/lna.toml rf and testpath --samples {SAMPLES}, "
                         "every drawn block extracted; sample 0 has no mismatch, and sample N has seed N in both benches"])
        writer.writerow(["corner", "sample", "s21_db", "rise_mv"])
        for corner in CORNERS:
            for sample in range(SAMPLES + 1):
                place = f"{corner}_sample_{sample}" if sample else corner
                s21 = s21_at(run_folder("rf", place), "rf_rx_")
                rise = printed(run_folder("testpath", place), "rise_mv")
                writer.writerow([corner, sample, f"{s21:.3f}", f"{rise:.3f}"])

    # CORE CURRENT AFTER PD RELEASE
    currents = {corner: release(run_folder("release", corner)) for corner in CORNERS}
    with open(out / "datasheet_release.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {run}, from signoff sim benches/datasheet.toml release, every drawn block "
                         "extracted, time from the fall of pd_core at the input of its kit buffer"])
        writer.writerow(["time_ns", *(f"{corner}_ma" for corner in CORNERS)])
        for index, time in enumerate(RELEASE_GRID):
            writer.writerow([f"{time * 1e9:.0f}", *(f"{currents[corner][index] * 1e3:.4f}" for corner in CORNERS)])

    # TEST PATH AT THE TESTER'S CONDITIONS
    parts = low_gain_part()
    with open(out / "datasheet_tester.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {run}, at 25 C and 1.2 V; transistors from signoff sim "
                         "signoff/lna.toml testpath and benches/datasheet.toml sweep, every drawn block extracted, "
                         "sample 0 without mismatch and 1 to 8 with it; "
                         "model from the card of signoff sim signoff/lna.toml model --corner typ, the 12 dB part being "
                         "that card with g_m scaled, from the model alone"])
        writer.writerow(["part", "source", "process", "sample", "s21_db", "pad_40_mv", "pad_30_mv", "rise_mv",
                         "g_m_ms"])
        for corner in TESTER:
            place = corner + TESTER_SUFFIX
            s21 = s21_at(run_folder("sweep_tester", place), "sweep_")
            for sample in range(SAMPLES + 1):
                rise = printed(run_folder("testpath_tester", f"{place}_sample_{sample}" if sample else place), "rise_mv")
                writer.writerow(["nominal", "extracted", TESTER_NAMES[corner], sample, "" if sample else f"{s21:.3f}",
                                 "", "", f"{rise:.3f}", ""])
        for part, label in (("nominal", "nominal"), ("low_gain", "12 dB")):
            s21, pads, g_m = parts[part]
            writer.writerow([label, "model", "tt", 0, f"{s21:.3f}", f"{pads[0] * 1e3:.3f}", f"{pads[1] * 1e3:.3f}",
                             f"{(pads[1] - pads[0]) * 1e3:.3f}", f"{g_m * 1e3:.3f}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
