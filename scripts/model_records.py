import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna import model, ngspice, raw  # noqa: E402

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
FREQUENCIES = np.round(np.arange(6.0e9, 7.0e9 + 1, 0.1e9))
COMPARED = (6.0e9, 6.5e9, 7.0e9)
SPACING = 0.1e9
P1DB_LEVELS = np.arange(-40, -4, 1)
P1DB_LEVELS_TRANSISTORS = np.concatenate([[-40], np.arange(-30, -9, 2)])
IIP3_LEVELS = (-40, -35)
PAD_LEVELS = np.arange(-50, -19, 1)
PAD_COMPARED = (-50, -35, -20)
WINDOW = (2e-9, 12e-9)
PAD_STOP = 60e-9
PERIODS = 20
OSDI = ROOT / "build" / "model" / "lna.osdi"
FITS = ROOT / "build" / "signoff" / "lna.sim.model" / "spec" / "model"
OUT = ROOT / "build" / "records"

# DECKS
# The model runs in the ports of the rf bench, the transistors (lna_rf) as the testpath bench
# drives them. The tones are set in the sweep below by alterparam.
PORTS = """
vtone_a tone_a 0 sin(0 {2*sqrt(2*50*1e-3*pwr(10, p_tone/10))} {f_a})
vtone_b tone tone_a sin(0 {two*2*sqrt(2*50*1e-3*pwr(10, p_tone/10))} {f_b})
rsource tone rfin 50
cmixer rfout 0 150f
rload rfout 0 50
cpad atp 0 0.2p
cprobe atp 0 2p
rtester atp 0 10meg
"""

MODEL = """* {title}
.include header.spice
.include card.sp
.param p_tone=-40 f_a={f_a} f_b={f_b} two={two}
{ports}
xlna rfin rfout atp lna_model test={test}
"""

TRANSISTORS = """* {title}
.include header.spice
.include cells.spice
.include {lna_rf}
.include {stdcells}
.param p_tone=-40 f_a={f_a} f_b={f_b} two={two}
{options}
vsup vdd 0 {{vdd}}
{ports}
vpd_core pd_core_in 0 0
vpd_test pd_test_in 0 {{vdd*(1-{test})}}
vsel_pad sel_pad_in 0 {{vdd*{test}}}
xbuf_pd_core pd_core pd_core_in vdd 0 sg13g2_buf_1
xbuf_pd_test pd_test pd_test_in vdd 0 sg13g2_buf_1
xbuf_sel_pad sel_pad sel_pad_in vdd 0 sg13g2_buf_1
xdut rfin rfout atp pd_core pd_test sel_pad vdd 0 lna_rf
"""


def sweep(levels, prefix, node, stop, step):
    lines = [".control", "set num_threads=1", f"save v({node})"]
    for level in levels:
        lines += [f"alterparam p_tone={level}", "reset", f"tran {step} {stop} 0 {step}"]
        if node == "rfout":
            lines.append("linearize v(rfout)")
        lines.append(f"write {prefix}_{level:+d}.raw v({node})")
    return "\n".join(lines + [".endc", ".end", ""])


def run_deck(folder, name, text, minutes=60):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    ngspice.run(folder, name, log=name.replace(".sp", ".log"), minutes=minutes, osdi=[OSDI])


def deck(kind, title, f_a, f_b, two, test, fit):
    if kind == "model":
        return MODEL.format(title=title, f_a=f_a, f_b=f_b, two=two, test=test, ports=PORTS)
    stdcells = ngspice.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    options = ".option method=trap reltol=1e-3" if test else ""
    return TRANSISTORS.format(title=title, lna_rf=ROOT / "spice" / "lna_rf.sp", stdcells=stdcells, f_a=f_a,
                              f_b=f_b, two=two, test=test, ports=PORTS, options=options)


def prepare(folder, fit):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice", "card.sp"):
        (folder / name).write_text((fit / name).read_text())


# RECORDS
def compression(kind, corner, frequency, levels):
    folder = OUT / kind / corner / f"p1db_{frequency / 1e9:.1f}"
    prepare(folder, FITS / corner)
    run_deck(folder, "tone.sp", deck(kind, "single tone", frequency, frequency, 0, 0, corner)
             + sweep(levels, "tone", "rfout", f"{WINDOW[1]:g}", "1p"))
    gain = np.array([model.tone_levels_dbm(raw.plot(folder / f"tone_{level:+d}.raw"), "v(rfout)", *WINDOW,
                                           [frequency])[0] - level for level in levels])
    below = np.nonzero(gain <= gain[0] - 1)[0]
    if not len(below):
        return gain[0], np.nan
    k = below[0]
    share = (gain[k - 1] - (gain[0] - 1)) / (gain[k - 1] - gain[k])
    return gain[0], levels[k - 1] + share * (levels[k] - levels[k - 1])


def intercept(kind, corner, frequency):
    folder = OUT / kind / corner / f"iip3_{frequency / 1e9:.1f}"
    prepare(folder, FITS / corner)
    run_deck(folder, "tones.sp", deck(kind, "two tones", frequency, frequency + SPACING, 1, 0, corner)
             + sweep(IIP3_LEVELS, "tones", "rfout", f"{WINDOW[1]:g}", "1p"))
    tones = (frequency - SPACING, frequency, frequency + SPACING, frequency + 2 * SPACING)
    return np.mean([model.intercept_dbm(level, model.tone_levels_dbm(raw.plot(folder / f"tones_{level:+d}.raw"),
                                                                      "v(rfout)", *WINDOW, tones))
                    for level in IIP3_LEVELS])


def pad_levels(kind, corner, levels):
    folder = OUT / kind / corner / "pad"
    prepare(folder, FITS / corner)
    run_deck(folder, "pad.sp", deck(kind, "test mode pad", model.F0, model.F0, 0, 1, corner)
             + sweep(levels, "pad", "atp", f"{PAD_STOP:g}", "10p"))
    readings = []
    for level in levels:
        plot = raw.plot(folder / f"pad_{level:+d}.raw")
        time, pad = np.real(plot.scale), np.real(plot.vector("v(atp)"))
        readings.append(model.mean_level(time, pad, PAD_STOP, PERIODS))
    return np.array(readings)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "doc" / "records"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    subprocess.run(["signoff", "sim", "signoff/lna.toml", "model", "--corner", ",".join(CORNERS),
                    "-j", str(args.jobs)], cwd=ROOT, check=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    run = f"scripts/model_records.py on {commit}{' with local changes' if dirty else ''}"

    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = {}
        for corner in CORNERS:
            for frequency in FREQUENCIES:
                jobs["model", corner, "p1db", frequency] = pool.submit(compression, "model", corner, frequency,
                                                                       P1DB_LEVELS)
                jobs["model", corner, "iip3", frequency] = pool.submit(intercept, "model", corner, frequency)
            jobs["model", corner, "pad", 0] = pool.submit(pad_levels, "model", corner, PAD_LEVELS)
        for frequency in COMPARED:
            jobs["transistors", "typ", "p1db", frequency] = pool.submit(compression, "transistors", "typ", frequency,
                                                                        P1DB_LEVELS_TRANSISTORS)
            jobs["transistors", "typ", "iip3", frequency] = pool.submit(intercept, "transistors", "typ", frequency)
        jobs["transistors", "typ", "pad", 0] = pool.submit(pad_levels, "transistors", "typ",
                                                           np.array(PAD_COMPARED))
        results = {key: job.result() for key, job in jobs.items()}

    # LINEARITY AGAINST FREQUENCY, FROM THE MODEL
    with open(out / "model_linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {run}, from the model at each corner"])
        writer.writerow(["corner", "frequency_ghz", "gain_db", "p1db_dbm", "iip3_dbm"])
        for corner in CORNERS:
            for frequency in FREQUENCIES:
                gain, p1db = results["model", corner, "p1db", frequency]
                writer.writerow([corner, f"{frequency / 1e9:.1f}", f"{gain:.3f}", f"{p1db:.2f}",
                                 f"{results['model', corner, 'iip3', frequency]:.2f}"])

    # PAD LEVEL AGAINST INPUT POWER, FROM THE MODEL
    with open(out / "model_pad.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {run}, from the model at each corner, in test mode at 6.5 GHz"])
        writer.writerow(["corner", "input_dbm", "pad_mv"])
        for corner in CORNERS:
            for level, pad in zip(PAD_LEVELS, results["model", corner, "pad", 0]):
                writer.writerow([corner, int(level), f"{pad * 1e3:.3f}"])

    # MODEL AGAINST THE TRANSISTORS AT TYP
    with open(out / "model_against_transistors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# written by {run}, the model and lna_rf as transistors with every drawn block "
                         "extracted, at typ"])
        writer.writerow(["figure", "point", "model", "transistors", "difference"])
        for frequency in COMPARED:
            point = f"{frequency / 1e9:.1f} GHz"
            for figure, index in (("gain_db", 0), ("p1db_dbm", 1)):
                mine = results["model", "typ", "p1db", frequency][index]
                theirs = results["transistors", "typ", "p1db", frequency][index]
                writer.writerow([figure, point, f"{mine:.2f}", f"{theirs:.2f}", f"{mine - theirs:+.2f}"])
            mine, theirs = results["model", "typ", "iip3", frequency], results["transistors", "typ", "iip3", frequency]
            writer.writerow(["iip3_dbm", point, f"{mine:.2f}", f"{theirs:.2f}", f"{mine - theirs:+.2f}"])
        model_pad = dict(zip(PAD_LEVELS, results["model", "typ", "pad", 0]))
        for level, theirs in zip(PAD_COMPARED, results["transistors", "typ", "pad", 0]):
            mine = model_pad[level]
            writer.writerow(["pad_mv", f"{level} dBm", f"{mine * 1e3:.2f}", f"{theirs * 1e3:.2f}",
                             f"{(mine - theirs) * 1e3:+.2f}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
