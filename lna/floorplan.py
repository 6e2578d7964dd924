import math
import re
from dataclasses import dataclass
from pathlib import Path

from lna.units import UNITS

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi

# METAL LAYERS OF THE KIT
# Sheet resistance in mohm/sq from the resist lines of the nominal variant () of extraction style
# ngspice in libs.tech/magic/ihp-sg13g2-extract.tech. They equal RPSQ of sg13g2_typ.itf. Area and
# fringe capacitance to the substrate in aF/um2 and aF/um are its defaultareacap and defaultperimeter
# lines of the same variant (the nominal capacitances).
@dataclass(frozen=True)
class Layer:
    sheet_mohm: float
    area_af_um2: float
    fringe_af_um: float
    thickness_um: float  # sg13g2_typ.itf
    min_width_um: float  # sg13g2_typ.itf WMIN


LAYERS = {
    "Metal1": Layer(110, 35.015, 39.585, 0.42, 0.16),
    "Metal2": Layer(88, 18.180, 34.798, 0.49, 0.2),
    "Metal3": Layer(88, 11.994, 31.352, 0.49, 0.2),
    "Metal4": Layer(88, 8.948, 29.083, 0.49, 0.2),
    "Metal5": Layer(88, 7.136, 27.527, 0.49, 0.2),
    "TopMetal1": Layer(18, 5.649, 37.383, 2.0, 1.5),
    "TopMetal2": Layer(11, 3.233, 31.175, 3.0, 2.0),
}

# Resistance of one cut in ohm, RPV of sg13g2_typ.itf (the contact lines of the extraction file agree)
VIAS = {
    "Cont": 15.0,  # GatPoly to Metal1
    "Via1": 9.0,
    "Via2": 9.0,
    "Via3": 9.0,
    "Via4": 9.0,
    "TopVia1": 2.2,  # Metal5 to TopMetal1
    "TopVia2": 1.1,  # TopMetal1 to TopMetal2
}


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"unknown metal layer {name!r}") from None


def wire_resistance(layer_name, length_um, width_um):
    metal = layer(layer_name)
    if width_um < metal.min_width_um:
        raise ValueError(f"{layer_name} wire of {width_um} um is below its {metal.min_width_um} um minimum")
    return metal.sheet_mohm * 1e-3 * length_um / width_um


def wire_capacitance(layer_name, length_um, width_um):
    """Area and fringe capacitance to the substrate; the fringe is taken on both long edges."""
    metal = layer(layer_name)
    return (metal.area_af_um2 * length_um * width_um + metal.fringe_af_um * 2 * length_um) * 1e-18


def pad_capacitance(side_um, lowest="TopMetal1"):
    """A square pad to the substrate, from the lowest metal of its stack: plate and four edges."""
    metal = layer(lowest)
    return (metal.area_af_um2 * side_um ** 2 + metal.fringe_af_um * 4 * side_um) * 1e-18


def via_resistance(cuts):
    """cuts maps a via name to the number of cuts in parallel at that level."""
    total = 0.0
    for name, count in cuts.items():
        if name not in VIAS:
            raise ValueError(f"unknown via {name!r}")
        total += VIAS[name] / count
    return total


# SPIRALS
# Square spirals on TopMetal2, footprint from the modified Wheeler expression of Mohan, del Mar
# Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances" (K1 = 2.34,
# K2 = 2.75). The spacing is the 5 um that TopMetal2 needs beside lines wider than 5 um.
SPIRAL_WIDTH_UM = 8.0
SPIRAL_SPACING_UM = 5.0


def wheeler_inductance(outer_um, turns, width_um=SPIRAL_WIDTH_UM, spacing_um=SPIRAL_SPACING_UM):
    inner_um = outer_um - 2 * turns * width_um - 2 * (turns - 1) * spacing_um
    if inner_um <= 0:
        return float("nan")
    average = (outer_um + inner_um) / 2
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return 2.34 * MU0 * turns**2 * average * 1e-6 / (1 + 2.75 * fill)


def spiral_outer_um(inductance_h, turns, width_um=SPIRAL_WIDTH_UM, spacing_um=SPIRAL_SPACING_UM):
    low = 2 * turns * width_um + 2 * (turns - 1) * spacing_um
    high = 2000.0
    for _ in range(80):
        middle = (low + high) / 2
        value = wheeler_inductance(middle, turns, width_um, spacing_um)
        if math.isnan(value) or value < inductance_h:
            low = middle
        else:
            high = middle
    return high


SPIRALS = {"Lg": (2.39e-9, 2.5), "Ls": (0.2663e-9, 1.5), "Ld": (2.72e-9, 2.5)}  # henry, turns, as lna_rf


# DEVICE FOOTPRINTS FROM THE SCHEMATICS
# A MOS device is its diffusion and gates along the channel by one finger plus 0.9 um of gate end
# cap and contact head. A cap_cmim is its plate plus 0.6 um of Metal5 on each side. A resistor is its
# body plus 0.4 um of width and two 0.8 um contact heads. Blocks are sized at 20 % utilisation of MOS
# area (ties, guard rings, dummies and wiring) and 70 % of passive area.
Z1_UM, Z2_UM = 0.34, 0.38
MOS_UTILISATION = 0.2
PASSIVE_UTILISATION = 0.7
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


def device_footprint_um2(line):
    words = line.split("$")[0].split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    model = [word for word in words if "=" not in word][-1]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        width, length = number(params["w"]) * 1e6, number(params["l"]) * 1e6
        fingers = int(params.get("ng", 1))
        along = fingers * length + 2 * Z1_UM + (fingers - 1) * Z2_UM
        return "mos", along * (width / fingers + 0.9)
    if model == "cap_cmim":
        return "passive", (number(params["w"]) * 1e6 + 1.2) * (number(params["l"]) * 1e6 + 1.2)
    if model in ("rppd", "rhigh"):
        return "passive", (number(params["w"]) * 1e6 + 0.4) * (number(params["l"]) * 1e6 + 1.6)
    raise ValueError(f"no footprint rule for {model}: {line.strip()}")


def block_area_um2(path):
    areas = {"mos": 0.0, "passive": 0.0}
    for line in Path(path).read_text().splitlines():
        if line[:1].lower() == "x":
            kind, area = device_footprint_um2(line)
            areas[kind] += area
    return areas, areas["mos"] / MOS_UTILISATION + areas["passive"] / PASSIVE_UTILISATION


# PLACEMENT
# Lower left corner and size in um, origin at the macro's lower left. The spirals keep 30 um of
# clear space to other metal, so each 30 um RF wire spans exactly its gap. Lg's top is held 20 um
# below the core's top to let the bias strip reach over Lg. The macro's top is the core's top plus
# the 138 um of the rfout wire, which runs straight up at x = 443.
PLACEMENT = {
    "rf_pad": (0, 68, 80, 80),
    "Lg": (110, 0, 215, 215),
    "lna_core": (355, 140, 95, 95),
    "Ls": (363, 30, 80, 80),
    "Ld": (480, 68, 240, 240),
    "lna_bias": (283, 245, 123, 70),
    "lna_buf": (408, 245, 30, 30),
    "lna_det": (383, 320, 55, 50),
    "lna_tmux": (363, 335, 15, 15),
    "lna_ctrl": (303, 320, 55, 50),
    "rfout": (443, 368, 5, 5),
    "atp": (368, 368, 5, 5),
}
MACRO_UM = (720, 373)


# NETS BETWEEN BLOCKS
# Ends, layer, length and width in um, and the via cuts met along the way. Only the input, source and
# drain paths carry their series resistance into lna_rf. The others are loads alone.
@dataclass(frozen=True)
class Wire:
    ends: tuple
    layer: str
    length_um: float
    width_um: float
    cuts: tuple = ()
    series: bool = False

    @property
    def r_ohm(self):
        return wire_resistance(self.layer, self.length_um, self.width_um) + via_resistance(dict(self.cuts))

    @property
    def c_f(self):
        return wire_capacitance(self.layer, self.length_um, self.width_um)


TOP_STACK = (("TopVia2", 16), ("TopVia1", 16))  # 4 by 4 cuts from Metal5 at a core pin
WIRES = {
    "rfin": Wire(("rf_pad", "Lg"), "TopMetal2", 30, 20),
    "in": Wire(("Lg", "lna_core"), "TopMetal2", 30, 10, (("TopVia2", 16),), series=True),
    "src": Wire(("lna_core", "Ls"), "TopMetal2", 30, 10, TOP_STACK, series=True),
    "drain": Wire(("lna_core", "Ld"), "TopMetal2", 30, 10, TOP_STACK, series=True),
    "rfout": Wire(("lna_core", "rfout"), "TopMetal2", 138, 5),
    "tap": Wire(("rfout", "lna_buf"), "Metal5", 10, 1),
    "gate_bias": Wire(("lna_bias", "lna_core"), "Metal4", 20, 0.5),
    "vcas": Wire(("lna_bias", "lna_core"), "Metal4", 20, 2),
    "vbn": Wire(("lna_bias", "lna_buf", "lna_det"), "Metal3", 40, 0.5),
    "buf_out": Wire(("lna_buf", "lna_det"), "Metal3", 45, 0.5),
    "det_out": Wire(("lna_det", "lna_tmux"), "Metal3", 15, 0.5),
    "atp": Wire(("lna_tmux", "atp"), "TopMetal1", 43, 5),
    "pd_core": Wire(("lna_ctrl", "lna_bias"), "Metal2", 75, 0.3),
    "pd_test": Wire(("lna_ctrl", "lna_buf", "lna_det"), "Metal2", 150, 0.3),
    "sel_pad": Wire(("lna_ctrl", "lna_tmux"), "Metal2", 40, 0.3),
}


def nets():
    return {name: {"c_f": wire.c_f, "r_ohm": wire.r_ohm, "series": wire.series} for name, wire in WIRES.items()}


# GATE WIRING OF A FINGER GROUP
# Each finger's poly is contacted at one end by two cuts. A Metal1 strap across the group gathers them
# and a stack of four cuts a level lifts it to a Metal5 bus that runs along the row of groups and is
# fed at its centre. A line fed at its centre with its loads spread along it is taken as one twelfth of
# its end-to-end resistance, and each group's own branch carries its share of the bus times the
# number of groups, so that the branches in parallel give the bus.
GATE_CONTACTS = 2
STRAP_WIDTH_UM = 0.3
STACK_CUTS = 4
BUS_WIDTH_UM = 2.0
GROUP_SPACING_UM = 1.0


def group_length_um(fingers, length_um):
    return fingers * length_um + 2 * Z1_UM + (fingers - 1) * Z2_UM


def gate_strap(fingers, length_um, groups):
    """Resistance in ohm and capacitance in F from one group's fingers to the common gate net."""
    along = group_length_um(fingers, length_um)
    contacts = VIAS["Cont"] / GATE_CONTACTS / fingers
    strap = wire_resistance("Metal1", along, STRAP_WIDTH_UM) / 12
    stack = via_resistance({name: STACK_CUTS for name in ("Via1", "Via2", "Via3", "Via4")})
    bus_length = groups * (along + GROUP_SPACING_UM)
    bus = wire_resistance("Metal5", bus_length, BUS_WIDTH_UM) / 12 * groups
    capacitance = wire_capacitance("Metal1", along, STRAP_WIDTH_UM) + wire_capacitance("Metal5", bus_length, BUS_WIDTH_UM) / groups
    return contacts + strap + stack + bus, capacitance


def gate_wiring(length_um=0.13):
    """Gate wiring of M1 and M2 per group and for the whole device, for the two-port."""
    wiring = {}
    for group, (groups, fingers) in UNITS.items():
        r_ohm, c_f = gate_strap(fingers, length_um, groups)
        wiring[group] = {"r_ohm": r_ohm, "c_f": c_f, "groups": groups,
                         "r_device_ohm": r_ohm / groups, "c_device_f": c_f * groups}
    return wiring


if __name__ == "__main__":
    for name, wire in WIRES.items():
        print(f"{name:10s} {wire.layer:10s} {wire.length_um:6.0f} {wire.width_um:5.1f} {wire.c_f * 1e15:7.2f} fF {wire.r_ohm:7.3f} ohm")
    for cell in ("lna_core", "lna_bias", "lna_buf", "lna_det", "lna_tmux"):
        areas, total = block_area_um2(ROOT / "spice" / f"{cell}.sp")
        print(f"{cell:10s} mos {areas['mos']:8.1f} passive {areas['passive']:8.1f} block {total:8.0f} um2 side {math.sqrt(total):5.1f} um")
    for name, (inductance, turns) in SPIRALS.items():
        print(f"{name} {inductance * 1e9:.3f} nH {turns} turns outer {spiral_outer_um(inductance, turns):.1f} um")
    for group, figures in gate_wiring().items():
        print(f"{group} gate wiring {figures['r_ohm']:.2f} ohm {figures['c_f'] * 1e15:.3f} fF per group, "
              f"{figures['r_device_ohm']:.3f} ohm {figures['c_device_f'] * 1e15:.2f} fF for the device")
