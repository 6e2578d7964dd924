import argparse
import csv
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
COLOURS = {"typ": "#1f77b4", "slow_hot": "#d62728", "slow_cold": "#9467bd", "fast_cold": "#2ca02c"}


def read(name):
    """Rows of a record, and the run that its first line names."""
    with open(RECORDS / name) as handle:
        lines = handle.read().splitlines()
    run = next(csv.reader([lines[0]]))[0]
    if not run.startswith("# written by "):
        raise ValueError(f"{name}: the first line does not name its run")
    return list(csv.DictReader(lines[1:])), run[len("# written by "):]


def figure(title, source, run):
    plot, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(f"{title} ({source})", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=8)
    note = textwrap.fill(f"Run: {run}", 120)
    plot.text(0.01, 0.01, note, fontsize=5.5, va="bottom", ha="left", color="#444444")
    plot.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.25)
    return plot, axes


def save(plot, path):
    plot.savefig(path, dpi=100)
    plt.close(plot)


# S-PARAMETERS AND NOISE FIGURE AGAINST FREQUENCY
def sweep(out):
    rows, run = read("datasheet_sweep.csv")
    for column, title, name in (("s21_db", "S21", "datasheet_s21.png"), ("s11_db", "S11", "datasheet_s11.png"),
                                ("nf_db", "Noise figure, 290 K source", "datasheet_nf.png")):
        plot, axes = figure(title, "extracted", run)
        for corner in CORNERS:
            chosen = [row for row in rows if row["corner"] == corner]
            axes.plot([float(row["frequency_ghz"]) for row in chosen], [float(row[column]) for row in chosen],
                      color=COLOURS[corner], linewidth=1.2, label=corner)
        axes.axvspan(6.25, 6.75, color="#cccccc", alpha=0.3, linewidth=0)
        axes.set_xlabel("Frequency (GHz)", fontsize=8)
        axes.set_ylabel(f"{title.split(',')[0]} (dB)", fontsize=8)
        axes.legend(fontsize=7, frameon=False)
        save(plot, out / name)


# PAD LEVEL AGAINST INPUT POWER
def pad(out):
    rows, run = read("model_pad.csv")
    plot, axes = figure("Pad level in test mode at 6.5 GHz", "model", run)
    for corner in CORNERS:
        chosen = [row for row in rows if row["corner"] == corner]
        axes.plot([float(row["input_dbm"]) for row in chosen], [float(row["pad_mv"]) for row in chosen],
                  color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.set_xlabel("Input power (dBm)", fontsize=8)
    axes.set_ylabel("Pad level (mV)", fontsize=8)
    axes.legend(fontsize=7, frameon=False)
    save(plot, out / "datasheet_pad.png")


# PAD RISE AGAINST S21
def rise(out):
    rows, run = read("datasheet_rise.csv")
    plot, axes = figure("Pad rise, -40 to -30 dBm, against S21", "extracted", run)
    for corner in CORNERS:
        for nominal, marker in ((True, "s"), (False, "o")):
            chosen = [row for row in rows if row["corner"] == corner and (row["sample"] == "0") == nominal]
            axes.scatter([float(row["s21_db"]) for row in chosen], [float(row["rise_mv"]) for row in chosen],
                         s=22 if nominal else 12, marker=marker, color=COLOURS[corner],
                         edgecolors="black" if nominal else "none", linewidths=0.5,
                         label=f"{corner}, no mismatch" if nominal else f"{corner}, samples 1 to 8")
    axes.axhline(4, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("S21 at 6.5 GHz (dB)", fontsize=8)
    axes.set_ylabel("Pad rise (mV)", fontsize=8)
    axes.legend(fontsize=6, frameon=False, ncol=2)
    save(plot, out / "datasheet_rise.png")


# CORE CURRENT AFTER PD RELEASE
def release(out):
    rows, run = read("datasheet_release.csv")
    plot, axes = figure("Core current after pd_core falls", "extracted", run)
    time = [float(row["time_ns"]) for row in rows]
    for corner in CORNERS:
        axes.plot(time, [float(row[f"{corner}_ma"]) for row in rows], color=COLOURS[corner], linewidth=1.2,
                  label=corner)
    axes.set_xlabel("Time after release (ns)", fontsize=8)
    axes.set_ylabel("Core current (mA)", fontsize=8)
    axes.legend(fontsize=7, frameon=False)
    save(plot, out / "datasheet_release.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    out = Path(args.out)
    sweep(out)
    pad(out)
    rise(out)
    release(out)


if __name__ == "__main__":
    main()
