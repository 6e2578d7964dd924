import argparse
import json
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

from lna import ngspice, raw
from lna.fingers import finger_terminals
from lna.units import M1_FINGERS, M1_INSTANCES, M2_FINGERS

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lna.limits.toml"
BIAS_CELL = ROOT / "spice" / "lna_bias.sp"
BOLTZMANN = 1.380649e-23

# SWEEP
VGS = np.round(np.arange(0.20, 1.2001, 0.025), 4)
FREQUENCIES = (0.1e9, 20e9, 399)
F0 = 6.5e9  # noise and cap_cmim
BIAS_LENGTHS_UM = (0.5, 1.0)
BIAS_WIDTH_UM = 10.0
RPPD_SQUARES = 10  # test resistor, 0.5 um by 5 um
CMIM_SIDE_UM = 20.0

# RF PIN, ESD DIODES AS IN LNA_RF
PIN_DIODES = ("diodevdd_2kv", "diodevss_2kv")

# RF FINGER WIDTHS
# The finger width follows W1 and W2, and the tables carry it as an axis because the RF card's charge
# width (dwq) adds about 0.5 um to every finger.
M1_FINGER_UM = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0)
M2_FINGER_UM = (0.4, 0.6, 0.9, 1.35, 2.0, 3.0, 4.5, 6.5)

# Terminal voltages as shares of vdd. M1 sits below the cascode with about 0.47 V across it at 1.2 V,
# and M2 sees the rest up to its drain, with its source lifted by M1's drain.
M1_VDS_SHARE = 0.39
M2_VSB_SHARE = 0.39
M2_VDS_SHARE = 0.57
BIAS_VDS_SHARE = 0.5

# Extraction gives one device per finger with pre_layout = 0, which has less gate capacitance than the
# schematic's multi-finger card. Groups m1f and m2f hold that form, for the match only.
TERMINALS = ("g", "d", "s")
RF_GROUPS = ("m1", "m2", "m1f", "m2f")


def bias_mirrors():
    """Instance names of M3, the copies of the M1 unit in lna_bias."""
    names = re.findall(r"(?im)^(xm3_\w+) ", BIAS_CELL.read_text())
    if not names:
        raise ValueError(f"{BIAS_CELL}: no M3 instance (xm3_*)")
    return names


def kinds(vdd):
    found = {}
    for group, fingers, widths, vds, vsb in (("m1", M1_FINGERS, M1_FINGER_UM, M1_VDS_SHARE, 0.0),
                                             ("m2", M2_FINGERS, M2_FINGER_UM, M2_VDS_SHARE, M2_VSB_SHARE)):
        for index, finger in enumerate(widths):
            common = dict(type="n", l_um=0.13, rfmode=1, fingers=fingers, finger_um=finger,
                          width_um=finger * fingers, vds=vds * vdd, vsb=vsb * vdd)
            found[f"{group}_{index}"] = dict(common, group=group, split=False)
            found[f"{group}f_{index}"] = dict(common, group=f"{group}f", split=True)
    for length in BIAS_LENGTHS_UM:
        tag = f"{length:g}".replace(".", "p")
        for kind in "np":
            found[f"{kind}bias_l{tag}"] = dict(group=None, type=kind, l_um=length, rfmode=0, fingers=1,
                                               finger_um=BIAS_WIDTH_UM, width_um=BIAS_WIDTH_UM,
                                               vds=BIAS_VDS_SHARE * vdd, vsb=0.0, split=False)
    return found


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for corner in table["corner"]:
        found[corner["name"]] = dict(process=corner["process"], vdd=float(corner["vdd"]), temp=float(corner["temp"]),
                                     res=corner.get("res", "typ"), cap=corner.get("cap", "typ"))
    return found


# DECK
def deck(name, corner):
    lines = [f"gm/ID characterisation at {name}", *ngspice.corner_lines(corner), "btemp temp_c 0 v=temper"]
    device_kinds = kinds(corner["vdd"])
    for tag, kind in device_kinds.items():
        sign = 1 if kind["type"] == "n" else -1
        card = (f"sg13_lv_{kind['type']}mos w={kind['width_um']:g}u l={kind['l_um']:g}u ng={kind['fingers']} "
                f"rfmode={kind['rfmode']}")
        lines += [f"* {tag.upper()}",
                  f"vs_{tag} {tag}_s 0 dc {sign * kind['vsb']:.6g}",
                  f"vg_{tag} {tag}_g {tag}_s dc {sign * 0.5:.6g}",
                  f"vd_{tag} {tag}_d {tag}_s dc {sign * kind['vds']:.6g}"]

        # One copy for each driven terminal, and for schematic RF devices one more whose drain noise is read
        copies = list(TERMINALS) + (["n"] if kind["rfmode"] and not kind["split"] else [])
        for copy in copies:
            for terminal in TERMINALS:
                drive = " ac 1" if terminal == copy or (copy == "n" and terminal == "g") else ""
                lines.append(f"v{terminal}_{tag}_{copy} {tag}_{copy}{terminal} {tag}_{terminal} dc 0{drive}")
            nodes = f"{tag}_{copy}d {tag}_{copy}g {tag}_{copy}s 0"
            if kind["split"]:
                # Fingers with equal diffusions run as one kit device with m, to keep the deck short
                shapes = [tuple(finger.items()) for finger in finger_terminals(kind["finger_um"] * 1e-6,
                                                                               kind["fingers"])]
                for index, shape in enumerate(dict.fromkeys(shapes)):
                    areas = " ".join(f"{key}={value:.6g}" for key, value in shape)
                    lines.append(f"x{tag}_{copy}_{index} {nodes} sg13_lv_nmos w={kind['finger_um']:g}u "
                                 f"l={kind['l_um']:g}u ng=1 m={shapes.count(shape)} rfmode=1 pre_layout=0 {areas}")
            else:
                lines.append(f"x{tag}_{copy} {nodes} {card}")
    # The drain currents of every noise copy add up at one node, so one .noise run reads them all:
    # the copies share no node, and each device's own contribution is listed apart.
    rf_tags = [tag for tag, kind in device_kinds.items() if kind["rfmode"] and not kind["split"]]
    split_tags = [tag for tag, kind in device_kinds.items() if kind["split"]]
    chain = ["0"] + [f"noise_{index}" for index in range(1, len(rf_tags))] + ["noise_out"]
    lines += ["* NOISE SUM"] + [f"h{tag}_noise {chain[index + 1]} {chain[index]} vd_{tag}_n 1"
                                for index, tag in enumerate(rf_tags)]
    lines += ["* PASSIVES",
              "vrppd rppd_p 0 dc 0.1",
              f"xrppd rppd_p 0 0 rppd w=0.5u l={0.5 * RPPD_SQUARES:g}u",
              "vcmim cmim_p 0 dc 0 ac 1",
              f"xcmim cmim_p 0 cap_cmim w={CMIM_SIDE_UM:g}u l={CMIM_SIDE_UM:g}u",
              "* ESD DIODES OF THE RF PIN, PAD AT VSS",
              f"vpin_vdd pin_vdd 0 dc {corner['vdd']:g}",
              "vpin pin_p 0 dc 0 ac 1",
              *(f"x{diode} pin_vdd pin_p 0 {diode}" for diode in PIN_DIODES)]

    # The core runs at the M3 current times the ratio of M1's units to M3's, as lna_rf biases it
    mirrors = bias_mirrors()
    lines += ["* CORE BIAS, POWERED UP",
              f".include {BIAS_CELL}",
              f"vbias_vdd bias_vdd 0 dc {corner['vdd']:g}",
              "xbias 0 bias_gate bias_vcas bias_vbn bias_vdd 0 lna_bias",
              "rbias_gate bias_gate 0 1e12"]
    core_current = " + ".join(f"@n.xbias.{name}.nsg13_lv_nmos[ids]" for name in mirrors)

    # CONTROL
    currents = " ".join(f"i(v{terminal}_{tag}_{copy})" for tag in device_kinds
                        for copy in TERMINALS for terminal in TERMINALS)
    dc = " ".join(f"i(vd_{tag}_g)" for tag in device_kinds)
    start, stop, points = FREQUENCIES
    control = [".control", "set appendwrite", "op"]
    control += [f"let rg_{tag} = @n.x{tag}_g.nsg13_lv_nmos[lp_rg]" for tag in rf_tags]
    control += [f"let rg_{tag} = @n.x{tag}_g_0.nsg13_lv_nmos[lp_rg]" for tag in split_tags]
    control += [f"let core_current = {M1_INSTANCES / len(mirrors):g} * ({core_current})",
                f"write tables.raw v(temp_c) i(vrppd) core_current {' '.join(f'rg_{tag}' for tag in rf_tags + split_tags)}",
                f"ac lin 1 {F0:g} {F0:g}", "write tables.raw i(vcmim)",
                f"ac lin {points} {start:g} {stop:g}", "write tables.raw i(vpin)",
                "foreach vgs " + " ".join(f"{value:g}" for value in VGS)]
    for tag, kind in device_kinds.items():
        control.append(f"  alter vg_{tag} dc = {'' if kind['type'] == 'n' else '-'}$vgs")
    control += ["  op", f"  write tables.raw v(temp_c) {dc}",
                f"  ac lin {points} {start:g} {stop:g}", f"  write tables.raw {currents}"]
    # Each bias point's plots are dropped once written, because ngspice would hold all 41 in memory
    control += [f"  noise v(noise_out) vg_{rf_tags[0]}_n lin 1 {F0:g} {F0:g} 1", "  write tables.raw all",
                "  destroy all"]
    control += ["end", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", device_kinds


# REDUCTION
def reduce(plots, corner, device_kinds):
    rf_tags = [tag for tag, kind in device_kinds.items() if kind["rfmode"] and not kind["split"]]
    expected = 3 + len(VGS) * 3
    if len(plots) != expected:
        raise raw.RawError(f"characterisation wrote {len(plots)} plots, {expected} expected")
    first, cmim, pin = plots[0], plots[1], plots[2]
    temperature = float(first.vector("v(temp_c)")[0])
    if abs(temperature - corner["temp"]) > 1e-6:
        raise RuntimeError(f"run temperature {temperature} C differs from the corner's {corner['temp']} C")
    table = dict(temp_c=temperature, vdd=corner["vdd"], vgs=VGS.copy(),
                 rppd_ohm=float(0.1 / -first.vector("i(vrppd)")[0]),
                 cmim_density=float(np.imag(-cmim.vector("i(vcmim)")[0]) / (2 * np.pi * F0) / CMIM_SIDE_UM ** 2),
                 pin_y=-pin.vector("i(vpin)").copy(), core_current=float(first.vector("core_current")[0]))

    # PER DEVICE
    rows = {tag: dict(id=[], y=[], noise=[], rgate=[]) for tag in device_kinds}
    position = 3
    for _ in VGS:
        op, ac = plots[position], plots[position + 1]
        position += 2
        for tag, kind in device_kinds.items():
            sign = 1 if kind["type"] == "n" else -1
            rows[tag]["id"].append(-sign * op.vector(f"i(vd_{tag}_g)")[0] / kind["width_um"])
            y = np.zeros((ac.points, 3, 3), complex)
            for column, copy in enumerate(TERMINALS):
                for row, terminal in enumerate(TERMINALS):
                    y[:, row, column] = -ac.vector(f"i(v{terminal}_{tag}_{copy})")
            rows[tag]["y"].append(y)
        noise = plots[position]
        position += 1
        for tag in rf_tags:
            device = f"onoise_n.x{tag}_n.nsg13_lv_nmos"
            rows[tag]["noise"].append(noise.vector(device)[0] ** 2)
            rows[tag]["rgate"].append(noise.vector(f"{device}_rgate")[0] ** 2)
    table["freq"] = ac.scale.real.copy()
    omega = 2 * np.pi * table["freq"][0]
    per_device = {}
    for tag, kind in device_kinds.items():
        width = kind["width_um"]
        y = np.array(rows[tag]["y"])
        entry = {}
        if kind["rfmode"]:
            # One instance's rg is lp_rg over the finger count, for the schematic card and a split finger alike
            rg = first.vector(f"rg_{tag}")[0] / kind["fingers"]
            y = deembed_gate(y, rg)
            entry["rg_instance"] = rg
        if tag in rf_tags:
            # Channel noise is the drain's short-circuit noise less what the gate resistor sends through
            # the channel, because the two-port carries the gate resistor as an element of its own.
            channel = np.array(rows[tag]["noise"]) - np.array(rows[tag]["rgate"])
            entry["sid"] = channel / width
            entry["gamma"] = channel / (4 * BOLTZMANN * (temperature + 273.15) * y[:, 0, 1, 0].real)
        low = y[:, 0] / width
        entry.update(id=np.array(rows[tag]["id"]), y=y / width, gm=low[:, 1, 0].real, gds=low[:, 1, 1].real,
                     cgs=-low[:, 0, 2].imag / omega, cgd=-low[:, 0, 1].imag / omega,
                     cdb=low[:, 1].sum(axis=1).imag / omega, csb=low[:, 2].sum(axis=1).imag / omega)
        per_device[tag] = entry

    # RF GROUPS ALONG FINGER WIDTH, BIAS DEVICES ONE BY ONE
    for group in RF_GROUPS:
        tags = [tag for tag, kind in device_kinds.items() if kind["group"] == group]
        table[f"{group}_finger_um"] = np.array([device_kinds[tag]["finger_um"] for tag in tags])
        for key in per_device[tags[0]]:
            table[f"{group}_{key}"] = np.array([per_device[tag][key] for tag in tags])
        table[f"{group}_info"] = json.dumps({key: value for key, value in device_kinds[tags[0]].items()
                                             if key not in ("finger_um", "width_um")})
    for tag, kind in device_kinds.items():
        if kind["group"] is None:
            for key, value in per_device[tag].items():
                table[f"{tag}_{key}"] = value
            table[f"{tag}_info"] = json.dumps(kind)
    return table


def deembed_gate(y, rg):
    """Removes a series gate resistor from (bias, frequency, 3, 3) admittances of terminals g, d, s."""
    z = np.linalg.inv(y)
    z[..., 0, 0] -= rg
    return np.linalg.inv(z)


def characterise(name, corner, out):
    folder = Path(out) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text, device_kinds = deck(name, corner)
    (folder / "gmid.sp").write_text(text)
    ngspice.run(folder, "gmid.sp")
    table = reduce(raw.read(folder / "tables.raw"), corner, device_kinds)
    np.savez(Path(out) / f"{name}.npz", **table)
    (folder / "tables.raw").unlink()
    return table


# TABLES
class Tables:
    """One corner's tables. RF quantities are looked up by finger width and current density (A/um):
    linearly in 1/finger width at fixed vgs, then linearly in log current density."""

    def __init__(self, folder, corner):
        path = Path(folder) / f"{corner}.npz"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: gm/ID table missing; build it with python3 -m lna.gmid")
        with np.load(path) as data:
            self.data = {key: data[key] for key in data.files}
        self.corner = corner
        self.temp_c = float(self.data["temp_c"])
        self.freq = self.data["freq"]
        for group in RF_GROUPS:
            if np.any(self.data[f"{group}_id"] <= 0) or np.any(np.diff(self.data[f"{group}_id"], axis=1) <= 0):
                raise ValueError(f"{path}: {group} current is not positive and rising with vgs")

    def info(self, group):
        return json.loads(str(self.data[f"{group}_info"]))

    def __getitem__(self, key):
        return self.data[key]

    def finger(self, group, finger_um):
        """Row below and share of the row above for each finger width."""
        inverse = 1 / self.data[f"{group}_finger_um"]
        wanted = 1 / np.asarray(finger_um, float)
        if np.any(wanted > inverse[0] * (1 + 1e-9)) or np.any(wanted < inverse[-1] * (1 - 1e-9)):
            raise ValueError(f"{self.corner} {group}: finger width outside {self.data[f'{group}_finger_um'][[0, -1]]} um")
        position = np.interp(-wanted, -inverse, np.arange(len(inverse)))
        row = np.minimum(position.astype(int), len(inverse) - 2)
        return row, position - row

    def rows(self, group, finger_um, key):
        row, share = self.finger(group, finger_um)
        values = self.data[f"{group}_{key}"]
        share = share.reshape(share.shape + (1,) * (values.ndim - 1))
        return values[row] * (1 - share) + values[row + 1] * share

    def locate(self, group, finger_um, density):
        """Finger rows and bias points around each (finger width, density) pair, with their weights."""
        row, finger_share = self.finger(group, finger_um)
        logs = np.log(self.rows(group, finger_um, "id"))
        target = np.log(np.asarray(density, float))
        if np.any(target < logs[:, 0]) or np.any(target > logs[:, -1]):
            raise ValueError(f"{self.corner} {group}: current density outside the table")
        upper = np.clip(np.sum(logs < target[:, None], axis=1), 1, logs.shape[1] - 1)
        picked = np.arange(len(target))
        bias_share = (target - logs[picked, upper - 1]) / (logs[picked, upper] - logs[picked, upper - 1])
        return row, finger_share, upper - 1, upper, bias_share

    def at(self, group, finger_um, density, key, values=None):
        row, finger_share, lower, upper, bias_share = self.locate(group, finger_um, density)
        values = self.data[f"{group}_{key}"] if values is None else values
        shape = (-1,) + (1,) * (values.ndim - 2)
        finger_share, bias_share = finger_share.reshape(shape), bias_share.reshape(shape)
        return ((1 - finger_share) * ((1 - bias_share) * values[row, lower] + bias_share * values[row, upper])
                + finger_share * ((1 - bias_share) * values[row + 1, lower] + bias_share * values[row + 1, upper]))

    def rg_instance(self, group, finger_um):
        return self.rows(group, finger_um, "rg_instance")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.gmid")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the limits)")
    arguments = parser.parse_args(argv)
    found = corners()
    chosen = arguments.corner or list(found)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    for name in chosen:
        if name not in found:
            sys.exit(f"lna.gmid: no corner {name} in {LIMITS}")
        before = os.times()
        table = characterise(name, found[name], arguments.out)
        after = os.times()
        cpu = after.children_user + after.children_system - before.children_user - before.children_system
        print(f"{name}: {len(VGS)} bias points at {table['temp_c']:g} C, rppd {table['rppd_ohm']:.1f} ohm, "
              f"cmim {table['cmim_density'] * 1e15:.3f} fF/um2, {cpu:.1f} s ngspice CPU")


if __name__ == "__main__":
    main()
