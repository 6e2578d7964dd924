import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from lna import gmid, ngspice, raw

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("lna_bias", "lna_buf", "lna_det")
STATES = {"receive": "vdd", "test": "0"}  # level of pd_test
ASSEMBLY = ROOT / "spice" / "lna_rf.sp"
LOADED_NETS = ("buf_out", "det_out")


def wire_loads(path=ASSEMBLY):
    """The estimated wire capacitors of lna_rf on the buffer's output and the detector's output."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("cw_") and words[1] in LOADED_NETS and words[2] == "vss":
            found[words[1]] = words[3]
    missing = [net for net in LOADED_NETS if net not in found]
    if missing:
        raise ValueError(f"{path}: no wire load on {', '.join(missing)}")
    return found


# DECK
def deck(name, corner, cells=None):
    """One copy of lna_bias, lna_buf and lna_det for each state, wired as in lna_rf, with the tap
    driven from an AC source at 0 V, the DC level of rfout in the benches."""
    paths = {cell: ROOT / "spice" / f"{cell}.sp" for cell in CELLS}
    paths.update(cells or {})
    lines = [f"buffer input admittance at {name}", *ngspice.corner_lines(corner)]
    lines += [f".include {paths[cell]}" for cell in CELLS]
    lines += [f"vsup vdd 0 dc {corner['vdd']:g}", "btemp temp_c 0 v=temper"]
    loads = wire_loads()
    for state, level in STATES.items():
        lines += [f"* {state.upper()}",
                  f"vpd_{state} pd_{state} 0 dc {corner['vdd'] if level == 'vdd' else 0:g}",
                  f"vtap_{state} tap_{state} 0 dc 0 ac 1",
                  f"x{state}_bias 0 gate_bias_{state} vcas_{state} vbn_{state} vdd 0 lna_bias",
                  f"x{state}_buf tap_{state} buf_out_{state} pd_{state} vbn_{state} vdd 0 lna_buf",
                  f"x{state}_det buf_out_{state} det_out_{state} pd_{state} vbn_{state} vdd 0 lna_det"]
        lines += [f"cw_{net}_{state} {net}_{state} 0 {value}" for net, value in loads.items()]
    start, stop, points = gmid.FREQUENCIES
    taps = " ".join(f"i(vtap_{state})" for state in STATES)
    control = [".control", "op", f"write buffer.raw v(temp_c) {' '.join(f'v(buf_out_{state})' for state in STATES)}",
               "set appendwrite", f"ac lin {points} {start:g} {stop:g}", f"write buffer.raw {taps}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# REDUCTION
def reduce(plots, corner):
    if len(plots) != 2:
        raise raw.RawError(f"buffer run wrote {len(plots)} plots, 2 expected")
    op, ac = plots
    temperature = float(op.vector("v(temp_c)")[0])
    if abs(temperature - corner["temp"]) > 1e-6:
        raise RuntimeError(f"run temperature {temperature} C differs from the corner's {corner['temp']} C")
    freq = ac.scale.real.copy()
    if len(freq) != gmid.FREQUENCIES[2] or not np.allclose(freq, np.linspace(*gmid.FREQUENCIES), rtol=1e-9):
        raise raw.RawError(f"{ac.path}: frequency grid differs from the gm/ID tables'")

    # The source's current flows into its positive node, so the current into the tap is its negative.
    table = dict(freq=freq, temp_c=temperature)
    for state in STATES:
        table[f"y_{state}"] = -ac.vector(f"i(vtap_{state})")
    return table


def characterise(name, corner, out, cells=None):
    folder = Path(out) / f"{name}_buffer"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "buffer.sp").write_text(deck(name, corner, cells))
    ngspice.run(folder, "buffer.sp", minutes=5)
    table = reduce(raw.read(folder / "buffer.raw"), corner)
    np.savez(Path(out) / f"{name}_buffer.npz", **table)
    return table


def at(table, frequency):
    """Capacitance (F) and conductance (S) of each state at one frequency of the grid."""
    index = int(np.argmin(abs(table["freq"] - frequency)))
    omega = 2 * np.pi * table["freq"][index]
    return {state: (table[f"y_{state}"][index].imag / omega, table[f"y_{state}"][index].real) for state in STATES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.buffer")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    arguments = parser.parse_args(argv)
    found = gmid.corners()
    chosen = arguments.corner or list(found)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for name in chosen:
        if name not in found:
            sys.exit(f"lna.buffer: no corner {name} in {gmid.LIMITS}")
        table = characterise(name, found[name], arguments.out)
        figures = at(table, gmid.F0)
        print(f"{name} at {table['temp_c']:g} C, {gmid.F0 / 1e9:g} GHz: " + ", ".join(
            f"{state} {capacitance * 1e15:.2f} fF and {conductance * 1e6:+.1f} uS"
            for state, (capacitance, conductance) in figures.items()))


if __name__ == "__main__":
    main()
