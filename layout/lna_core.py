import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit import box, pcell, place, port, write  # noqa: E402
from layout.mos import CONT, GATE_BAR, POLY_ENDCAP, finger_row  # noqa: E402
from lna.floorplan import LAYERS as METALS, VIAS  # noqa: E402
from lna.units import M1_FINGERS, M1_INSTANCES, M2_FINGERS, M2_INSTANCES  # noqa: E402

SIDE = 95.0
GRID = 0.005

# Salicided GatPoly, from the nres line of the kit's Magic extraction file (7000 mohm/sq); the file
# has no line for gate poly, and sg13g2_typ.itf gives GatPoly the same RPSQ of 7.0.
GATPOLY_OHM = 7.0

# CUT RULES: size, space in arrays of 3 by 3 or more, enclosure by the metals either side (um)
CUT = {
    "Via1": (0.19, 0.29, 0.05),
    "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50),
}
PAIR_SPACE = 0.22  # Via1 space in a pair
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# DEVICES, as in the schematic
M1 = dict(finger=1.78, length=0.13, fingers=M1_FINGERS, columns=M1_INSTANCES // 2, pitch=3.2)
M2 = dict(finger=1.87, length=0.13, fingers=M2_FINGERS, columns=M2_INSTANCES, pitch=3.7)
CIN_SIDE = 36.45
COUT_SIDE = 9.29
CVCAS = (80.0, 45.0)  # w, l
R2 = (0.5, 31.69)
PLATE_INSET = 0.325  # TopMetal1 plate inside the MIM plate

# PLACEMENT, lower left corners in um
CENTRE_X = 62.5  # centre line of the MOS arrays
ROW_Y = (6.0, 13.5)  # M1 rows
M2_Y = 22.0
CIN_AT = (1.6, 1.6)
CVCAS_AT = (1.5, 48.3)
COUT_AT = (83.6, 33.6)
R2_AT = (39.6, 3.2)

# PORTS (x0, y0, x1, y1)
IN_PORT = (0.0, 15.0, 12.0, 25.0)
SRC_PORT = (CENTRE_X - 5.0, 0.0, CENTRE_X + 5.0, 12.0)
DRAIN_PORT = (83.0, 19.5, SIDE, 29.5)
OUT_X = (85.5, 90.5)
GATE_BIAS_X = (39.6, 40.1)
VCAS_X = (45.0, 47.0)
VSS_PORT = (2.0, 93.3, 12.0, SIDE)

# WIRING
SRC_RAIL = 0.87  # rail below a row's source bar, Metal1 to Metal5
PAD_HALF = 0.185  # gate pad and riser at each end of a unit
PAD_TALL = 0.35
ISLAND_HALF = 0.6  # gate lift above the drain bars, clear of the drain strips
SPINE = (CENTRE_X - 1.0, CENTRE_X + 1.0)  # M1 gate spine, Metal4 and Metal5
SPINE_GAP = 0.5
SRC_JOIN = 2.0  # TopMetal1 joins of the source strips at the row ends
TRUNK = (CIN_AT[0] + CIN_SIDE - 1.0, 0.5, SPINE[1], 3.2)  # Cin's plate to the spine, Metal4 and Metal5
VCAS_JUNCTION = (CENTRE_X - 2.0, 42.5, CENTRE_X + 2.0, 46.5)
TIE_CLEARANCE = 2.0  # ptap ring outside the M2 row


@dataclass
class Drawn:
    """Geometry and cut counts that the resistance estimate reads back."""

    cuts: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)

    def add_cuts(self, path, counts):
        bucket = self.cuts.setdefault(path, {})
        for name, count in counts.items():
            bucket[name] = bucket.get(name, 0) + count


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    box(cell, layer, snap(x0), snap(y0), snap(x1), snap(y1))


def cut_grid(length, size, space, margin):
    return max(0, int(math.floor((length - 2 * margin - size) / (size + space) + 1e-9)) + 1)


def cut_array(cell, name, x0, y0, x1, y1, space=None):
    """A centred array of one via's cuts in a box less the enclosure, on the drawing grid."""
    size, array_space, margin = CUT[name]
    space = array_space if space is None else space
    columns = cut_grid(x1 - x0, size, space, margin)
    rows = cut_grid(y1 - y0, size, space, margin)
    if columns * rows == 0:
        raise ValueError(f"no room for {name} in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, name, x, y, x + size, y + size)
    return columns * rows


def stack(cell, x0, y0, x1, y1, low, high, metals=True):
    """Metal boxes from low to high with full via arrays between; returns the cuts of each via."""
    counts = {}
    for name in STACK[STACK.index(low):STACK.index(high) + 1]:
        if name in CUT:
            counts[name] = cut_array(cell, name, x0, y0, x1, y1)
        elif metals:
            rect(cell, name, x0, y0, x1, y1)
    return counts


# MOS ARRAYS

def row_span(spec, row):
    span = spec["columns"] * spec["pitch"] - (spec["pitch"] - row.width)
    return CENTRE_X - span / 2, CENTRE_X + span / 2


def draw_row(top, row, spec, y0):
    """One row of units with its gate line, the gate pads between and beyond the units, and the
    Metal1 source rail."""
    pitch = spec["pitch"]
    left, right = row_span(spec, row)
    origins = [left + i * pitch for i in range(spec["columns"])]
    for x in origins:
        place(top, row.cell, x, y0)

    gap = (pitch - row.width) / 2
    pads = [x - gap for x in origins] + [origins[-1] + row.width + gap]
    middle = y0 + (row.gate[1] + row.gate[3]) / 2
    rect(top, "Metal1", pads[0], y0 + row.gate[1], pads[-1], y0 + row.gate[3])
    for x in pads:
        rect(top, "Metal1", x - PAD_HALF, middle - PAD_TALL, x + PAD_HALF, middle + PAD_TALL)
        cut_array(top, "Via1", x - PAD_HALF, middle - PAD_TALL, x + PAD_HALF, middle + PAD_TALL, PAIR_SPACE)

    rail = (origins[0] + row.source[0], y0 + row.source[1] - SRC_RAIL, origins[-1] + row.source[2], y0 + row.source[3])
    rect(top, "Metal1", *rail)
    return dict(origins=origins, pads=pads, middle=middle, rail=rail, y0=y0)


def risers(top, info, bus_top):
    for x in info["pads"]:
        rect(top, "Metal2", x - PAD_HALF, info["middle"] - PAD_TALL, x + PAD_HALF, bus_top)


def draw_m1(top, drawn):
    row = finger_row("nmos", "core_m1", M1["finger"], M1["length"], M1["fingers"])
    left, right = row_span(M1, row)
    spines = (left - 2.3, right + 1.46)  # left edges of the two mid spines, Metal3
    rows = []
    for y0 in ROW_Y:
        info = draw_row(top, row, M1, y0)
        x0, ry0, x1, ry1 = info["rail"]

        # SOURCE: rail to Metal5, split around the gate spine, then onto the TopMetal1 plate
        drawn.add_cuts("src", stack(top, x0, ry0, x1, ry1, "Metal1", "Metal3"))
        halves = ((x0, SPINE[0] - SPINE_GAP), (SPINE[1] + SPINE_GAP, x1))
        for a, b in halves:
            drawn.add_cuts("src", stack(top, a, ry0, b, ry1, "Metal3", "Metal5"))
            drawn.add_cuts("src", {"TopVia1": cut_array(top, "TopVia1", a, ry0 - 0.32, b, ry1 + 0.32)})

        # MID: Via2 on every drain bar onto a Metal3 line between the spines
        drain = row.drain
        rect(top, "Metal3", spines[0], y0 + drain[1] - 0.05, spines[1] + 0.8, y0 + drain[3] + 0.05)
        for x in info["origins"]:
            cut_array(top, "Via2", x + drain[0], y0 + drain[1], x + drain[2], y0 + drain[3])

        # GATE: risers lifted at each pad onto a Metal4 and Metal5 bus, kept off Metal2 and Metal3 and
        # away from the mid line to hold down the gate's coupling to mid
        bus = (info["pads"][0] - PAD_HALF, y0 + drain[3] + 0.6, info["pads"][-1] + PAD_HALF, y0 + drain[3] + 1.6)
        risers(top, info, bus[3])
        for x in info["pads"]:
            info["pad_cuts"] = stack(top, x - ISLAND_HALF, bus[1], x + ISLAND_HALF, bus[3], "Metal2", "Metal4")
        info["bus_cuts"] = stack(top, *bus, "Metal4", "Metal5")
        info["bus"] = bus
        rows.append(info)

    # MID SPINES from the lower M1 row to the M2 source rail
    for x in spines:
        rect(top, "Metal3", x, ROW_Y[0] + row.drain[1] - 0.05, x + 0.8, M2_Y + row.source[3] - 0.2)

    # GATE TRUNK from Cin's plate to the spine, and the spine through both buses
    stack(top, *TRUNK, "Metal4", "Metal5")
    # The spine has no cuts of its own, because the trunk's and the buses' Via4 arrays join its two
    # metals where it crosses them, and a second array there would overlap theirs.
    for metal in ("Metal4", "Metal5"):
        rect(top, metal, SPINE[0], TRUNK[1], SPINE[1], rows[-1]["bus"][3])

    # SOURCE STRIPS on TopMetal1 over the rails alone, joined at both ends, and the src port
    strips = [(r["rail"][0] - 0.5, r["rail"][1] - 0.5, r["rail"][2] + 0.5, r["rail"][3] + 0.5) for r in rows]
    for strip in strips:
        rect(top, "TopMetal1", *strip)
    for x in (strips[0][0], strips[0][2] - SRC_JOIN):
        rect(top, "TopMetal1", x, strips[0][1], x + SRC_JOIN, strips[-1][3])
    lift = (SRC_PORT[0], strips[0][3] - 5.85, SRC_PORT[2], strips[0][3])
    rect(top, "TopMetal1", *lift)
    drawn.add_cuts("src_port", stack(top, *lift, "TopMetal1", "TopMetal2", metals=False))
    plate = dict(strips=strips, join=SRC_JOIN)
    port(top, "TopMetal2", "src", *SRC_PORT)
    drawn.rows["m1"] = dict(row=row, rows=rows, plate=plate, lift=lift)


def draw_m2(top, drawn):
    row = finger_row("nmos", "core_m2", M2["finger"], M2["length"], M2["fingers"])
    info = draw_row(top, row, M2, M2_Y)
    x0, ry0, x1, ry1 = info["rail"]
    y0 = M2_Y

    # SOURCE (mid) rail to Metal3, where the spines land
    stack(top, x0, ry0, x1, ry1, "Metal1", "Metal3")

    # DRAIN bars to Metal3 and the drain rail
    drain = row.drain
    reach = drain[2]
    for x in info["origins"]:
        rect(top, "Metal2", x + drain[0], y0 + drain[1], x + reach, y0 + drain[3])
        drawn.add_cuts("drain", {"Via2": cut_array(top, "Via2", x + drain[0], y0 + drain[1], x + reach, y0 + drain[3])})
    line = (info["origins"][0] + drain[0], y0 + drain[1] - 0.05, info["origins"][-1] + reach, y0 + drain[3] + 0.05)
    rect(top, "Metal3", *line)
    rail = (line[0], line[1], line[2], y0 + drain[3] + 0.52)
    drawn.add_cuts("drain", {"Via3": cut_array(top, "Via3", *line)})
    rect(top, "Metal4", *rail)
    drawn.add_cuts("drain", stack(top, *rail, "Metal4", "Metal5"))
    drawn.add_cuts("drain", {"TopVia1": cut_array(top, "TopVia1", rail[0], rail[1] - 0.32, rail[2], rail[3] + 0.32)})

    # DRAIN PLATE on TopMetal1 and its pad under the drain port
    plate = (x0 - 0.5, y0 - 0.5, x1 + 0.5, y0 + 5.0)
    rect(top, "TopMetal1", *plate)
    pad = (plate[2] - 0.1, DRAIN_PORT[1], DRAIN_PORT[0] + 9.0, DRAIN_PORT[3])
    rect(top, "TopMetal1", *pad)
    lift = (DRAIN_PORT[0], pad[1], pad[2], pad[3])
    drawn.add_cuts("drain_port", stack(top, *lift, "TopMetal1", "TopMetal2", metals=False))
    port(top, "TopMetal2", "drain", *DRAIN_PORT)

    # GATE (vcas): risers onto a Metal2 to Metal4 bus above the drain rail
    bus = (info["pads"][0] - PAD_HALF, rail[3] + 0.3, info["pads"][-1] + PAD_HALF, rail[3] + 0.8)
    risers(top, info, bus[3])
    info["bus_cuts"] = stack(top, *bus, "Metal2", "Metal4")
    info["bus"] = bus
    drawn.rows["m2"] = dict(row=row, rows=[info], plate=plate, pad=pad, lift=lift, reach=reach, line=line, drain_rail=rail)


# PASSIVES AND PORTS

def draw_passives(top, drawn):
    place(top, pcell("cmim", "core_cin", w=f"{CIN_SIDE}u", l=f"{CIN_SIDE}u"), *CIN_AT)
    place(top, pcell("cmim", "core_cvcas", w=f"{CVCAS[0]}u", l=f"{CVCAS[1]}u"), *CVCAS_AT)
    place(top, pcell("cmim", "core_cout", w=f"{COUT_SIDE}u", l=f"{COUT_SIDE}u"), *COUT_AT)

    # INPUT onto Cin's top plate
    port(top, "TopMetal2", "in", *IN_PORT)
    lift = (max(IN_PORT[0], CIN_AT[0] + PLATE_INSET), IN_PORT[1], IN_PORT[2], IN_PORT[3])
    drawn.add_cuts("in", stack(top, *lift, "TopMetal1", "TopMetal2", metals=False))
    drawn.rows["in"] = dict(lift=lift)

    # R2 from gate_bias at the top to the gate trunk at the bottom
    place(top, pcell("rppd", "core_r2", w=f"{R2[0]}u", l=f"{R2[1]}u", b="0"), *R2_AT)
    x, y = R2_AT
    low = (x - 0.25, 1.6, x + R2[0] + 0.25, 2.6)
    rect(top, "Metal1", low[0], low[1], low[2], y - 0.13)
    stack(top, *low, "Metal1", "Metal4")  # the gate trunk carries it on from Metal4
    high = (x - 0.25, y + R2[1] + 0.55, x + R2[0] + 0.25, y + R2[1] + 1.55)
    rect(top, "Metal1", high[0], y + R2[1] + 0.13, high[2], high[3])
    stack(top, *high, "Metal1", "Metal4")
    rect(top, "Metal4", GATE_BIAS_X[0], high[1], GATE_BIAS_X[1], SIDE - 1.0)
    port(top, "Metal4", "gate_bias", GATE_BIAS_X[0], SIDE - 1.0, GATE_BIAS_X[1], SIDE)

    # VCAS: the bus centre feeds a stack onto Cvcas's top plate, and a Metal4 wire to the port
    bus = drawn.rows["m2"]["rows"][0]["bus"]
    junction = VCAS_JUNCTION
    feed = (CENTRE_X - 1.0, bus[1], CENTRE_X + 1.0, junction[3])
    rect(top, "Metal4", *feed)
    drawn.rows["vcas_feed"] = feed
    stack(top, *junction, "Metal4", "TopMetal1")
    stack(top, *junction, "TopMetal1", "TopMetal2", metals=False)
    rect(top, "TopMetal2", junction[0], junction[1], junction[2], CVCAS_AT[1] + 4.0)
    cut_array(top, "TopVia2", junction[0], CVCAS_AT[1] + 0.4, junction[2], CVCAS_AT[1] + 4.0)
    rect(top, "Metal4", VCAS_X[0], 44.0, feed[0], 46.0)
    rect(top, "Metal4", VCAS_X[0], 44.0, VCAS_X[1], SIDE - 1.0)
    port(top, "Metal4", "vcas", VCAS_X[0], SIDE - 1.0, VCAS_X[1], SIDE)

    # DRAIN onto Cout's top plate, OUT from its bottom plate
    plate = (COUT_AT[0] + PLATE_INSET, COUT_AT[1] + PLATE_INSET)
    reach = plate[1] + 5.0
    rect(top, "TopMetal2", DRAIN_PORT[0], DRAIN_PORT[3] - 0.1, DRAIN_PORT[0] + 10.0, reach)
    cut_array(top, "TopVia2", plate[0], plate[1], COUT_AT[0] + COUT_SIDE - PLATE_INSET, reach)
    # The lift starts 1.45 um above the MIM so that its TopMetal1 keeps the 1.64 um of TM1.b from the
    # plate's, which the PCell draws 0.235 um inside the MIM.
    mim_top = COUT_AT[1] + COUT_SIDE
    lift = mim_top + 1.45
    rect(top, "Metal5", OUT_X[0], mim_top - 0.1, OUT_X[1], mim_top + 6.3)
    stack(top, OUT_X[0], lift, OUT_X[1], mim_top + 6.3, "Metal5", "TopMetal1")
    stack(top, OUT_X[0], lift, OUT_X[1], mim_top + 6.3, "TopMetal1", "TopMetal2", metals=False)
    port(top, "TopMetal2", "out", OUT_X[0], lift, OUT_X[1], SIDE)

    port(top, "Metal5", "vss", *VSS_PORT)


def draw_ties(top, drawn):
    """ptap1 strips on the four sides of the MOS arrays, joined on Metal1 and lifted to Cvcas's plate."""
    left, right = row_span(M2, drawn.rows["m2"]["row"])
    x0, x1 = left - TIE_CLEARANCE, right + TIE_CLEARANCE
    y0, y1 = 2.6, M2_Y + 5.2
    strips = [
        (x0, y0, x1 - x0, 0.6),
        (x0, y1, x1 - x0, 1.0),
        (x0, y0 + 1.1, 0.6, y1 - y0 - 1.6),
        (x1 - 0.6, y0 + 1.1, 0.6, y1 - y0 - 1.6),
    ]
    for x, y, w, h in strips:
        place(top, pcell("ptap1", "core_tie", w=f"{w:.2f}u", l=f"{h:.2f}u"), x, y)
    for x in (x0, x1 - 0.6):
        rect(top, "Metal1", x + 0.21, y0 + 0.17, x + 0.39, y1 + 0.83)
    lift = (x1 - 6.0, y1 + 0.17, x1 - 3.0, y1 + 0.83)
    stack(top, *lift, "Metal1", "Metal5")
    rect(top, "Metal5", lift[0], lift[1], lift[2], CVCAS_AT[1])


def draw():
    top = gdstk.Cell("lna_core")
    drawn = Drawn()
    draw_m1(top, drawn)
    draw_m2(top, drawn)
    draw_passives(top, drawn)
    draw_ties(top, drawn)
    return top, drawn


# DRAWN RESISTANCE

def sheet(layer):
    return METALS[layer].sheet_mohm * 1e-3


def stacked_sheet(layers):
    return 1.0 / sum(1.0 / sheet(layer) for layer in layers)


def finger_poly(finger, length):
    """One finger's poly, contacted at its top end: the distributed third over the channel, the end
    cap up to the gate bar at the finger's length, and the bar up to the contact at its width."""
    channel = finger / length / 3
    endcap = (POLY_ENDCAP - 0.01) / length
    bar = (GATE_BAR / 2 - CONT / 2 + 0.01) / CONT
    return GATPOLY_OHM * (channel + endcap + bar)


class Network:
    """Resistor network solved by nodal analysis."""

    def __init__(self):
        self.nodes = {}
        self.resistors = []

    def node(self, name):
        return self.nodes.setdefault(name, len(self.nodes))

    def add(self, a, b, ohm):
        self.resistors.append((self.node(a), self.node(b), ohm))

    def resistance(self, a, b):
        size = len(self.nodes)
        matrix = np.zeros((size, size))
        for i, j, ohm in self.resistors:
            g = 1.0 / ohm
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g
        ground = self.nodes[b]
        keep = [k for k in range(size) if k != ground]
        current = np.zeros(size)
        current[self.nodes[a]] = 1.0
        voltage = np.linalg.solve(matrix[np.ix_(keep, keep)], current[keep])
        return float(voltage[keep.index(self.nodes[a])])


TINY = 1e-6  # ohm, for a part left out


def gate_network(kind, parts, drawn):
    """The gate of M1 or M2 from its reference node to all channels at one node."""
    spec = M1 if kind == "m1" else M2
    info = drawn.rows[kind]
    row = info["row"]
    device = pcell("nmos", f"core_{kind}", w=f"{spec['finger'] * spec['fingers']:.3f}u",
                   l=f"{spec['length']:.3f}u", ng=str(spec["fingers"]))
    poly = sorted(p.bounding_box()[0][0] + spec["length"] / 2 for p in device.polygons if (p.layer, p.datatype) == (5, 0))
    line_width = row.gate[3] - row.gate[1]
    net = Network()

    def part(name, value):
        return max(value, TINY) if name in parts else TINY

    for index, unit in enumerate(info["rows"]):
        pads = unit["pads"]
        bus = unit["bus"]
        layers = ["Metal4", "Metal5"] if kind == "m1" else ["Metal2", "Metal3", "Metal4"]
        bus_sheet = stacked_sheet(layers)
        riser = sheet("Metal2") * ((bus[1] + bus[3]) / 2 - unit["middle"]) / (2 * PAD_HALF)
        lift = VIAS["Via1"] / 2 + sum(VIAS[name] / count for name, count in unit.get("pad_cuts", {}).items())
        points = sorted([(x, "pad") for x in pads] + [(x + c, "finger") for x in unit["origins"] for c in poly])
        for k, (x, what) in enumerate(points):
            name = f"{index}.line.{k}"
            if what == "finger":
                net.add(name, "channel", part("poly", finger_poly(spec["finger"], spec["length"])) + part("contacts", VIAS["Cont"]))
            else:
                pad = pads.index(x)
                net.add(name, f"{index}.bus.{pad}", part("vias", lift) + part("bus", riser))
            if k:
                net.add(f"{index}.line.{k - 1}", name, part("strap", sheet("Metal1") * (x - points[k - 1][0]) / line_width))
        for pad in range(1, len(pads)):
            net.add(f"{index}.bus.{pad - 1}", f"{index}.bus.{pad}", part("bus", bus_sheet * (pads[pad] - pads[pad - 1]) / (bus[3] - bus[1])))

        # the feed lands at the bus centre, between its two middle pads, through the bus's via levels;
        # the M1 spine carries Metal4 too, so only M2's bus is entered through its vias
        centre = len(pads) // 2
        levels = 0.0 if kind == "m1" else sum(VIAS[name] / count for name, count in unit["bus_cuts"].items())
        net.add(f"{index}.feed", f"{index}.bus.{centre}", part("vias", levels))

    if kind == "m1":
        rows = info["rows"]
        trunk_length = SPINE[0] - TRUNK[0] + (SPINE[1] - SPINE[0]) / 2
        trunk = stacked_sheet(["Metal4", "Metal5"]) * trunk_length / (TRUNK[3] - TRUNK[1])
        width = SPINE[1] - SPINE[0]
        first = (rows[0]["bus"][1] + rows[0]["bus"][3]) / 2 - (TRUNK[1] + TRUNK[3]) / 2
        second = (rows[1]["bus"][1] + rows[1]["bus"][3]) / 2 - (rows[0]["bus"][1] + rows[0]["bus"][3]) / 2
        spine = stacked_sheet(["Metal4", "Metal5"])
        net.add("gate", "spine.0", part("bus", trunk + spine * first / width))
        net.add("spine.0", "0.feed", TINY)
        net.add("spine.0", "1.feed", part("bus", spine * second / width))
    else:
        feed = drawn.rows["vcas_feed"]
        length = VCAS_JUNCTION[1] + (VCAS_JUNCTION[3] - VCAS_JUNCTION[1]) / 2 - (feed[1] + 0.25)
        net.add("gate", "0.feed", part("bus", sheet("Metal4") * length / (feed[2] - feed[0])))
    return net.resistance("gate", "channel")


GATE_PARTS = ("poly", "contacts", "strap", "vias", "bus")


def gate_resistance(kind, drawn):
    """Total and parts, each part the rise when it is added to those before it."""
    values, included, before = {}, [], 0.0
    for name in GATE_PARTS:
        included.append(name)
        total = gate_network(kind, included, drawn)
        values[name] = total - before
        before = total
    return before, values


def strip_shares(fingers, drains):
    """Share of a unit's current in each source or drain strip."""
    shares = {}
    for finger in range(fingers):
        strip = finger + 1 if drains == (finger % 2 == 0) else finger
        shares[strip] = shares.get(strip, 0.0) + 1.0 / fingers
    return shares


def weighted(shares, ohm):
    return sum(share ** 2 for share in shares.values()) * ohm


def path_resistance(drawn):
    paths = {}

    # INPUT: port metal to the centre of its TopVia2 array on Cin's plate
    lift = drawn.rows["in"]["lift"]
    cuts = drawn.cuts["in"]["TopVia2"]
    paths["in"] = {
        "port": sheet("TopMetal2") * ((lift[0] + lift[2]) / 2 - IN_PORT[0]) / (IN_PORT[3] - IN_PORT[1]),
        "vias": VIAS["TopVia2"] / cuts,
    }

    # SOURCE: strips, rails and vias of both rows, the TopMetal1 plate and the port's TopVia2
    m1 = drawn.rows["m1"]
    row, rows = m1["row"], len(m1["rows"])
    units = M1["columns"] * rows
    shares = strip_shares(M1["fingers"], drains=False)
    strip = sheet("Metal1") * (M1["finger"] / 0.16 / 3 + (-row.source[3]) / 0.16)
    rail_height = row.source[3] - row.source[1] + SRC_RAIL
    levels = {name: VIAS[name] / count for name, count in drawn.cuts["src"].items()}
    # the lower strip drains to the port from both sides, the upper one to its ends and down the joins
    strips, lift = m1["plate"]["strips"], m1["lift"]
    tall = strips[0][3] - strips[0][1]
    side = max(lift[0] - strips[0][0], strips[0][2] - lift[2])
    lower = sheet("TopMetal1") * side / tall / 3 / 2
    upper = sheet("TopMetal1") * ((strips[1][2] - strips[1][0]) / tall / 12
                                  + (strips[1][1] - strips[0][3]) / m1["plate"]["join"] / 2 + side / tall / 2)
    paths["src"] = {
        "strips": weighted(shares, strip) / units,
        "vias": sum(levels.values()),
        "plate": lower * upper / (lower + upper),
        "port vias": VIAS["TopVia2"] / drawn.cuts["src_port"]["TopVia2"],
        "rails": sheet("Metal1") * rail_height / (m1["rows"][0]["rail"][2] - m1["rows"][0]["rail"][0]) / rows,
    }

    # DRAIN: strips with their Via1, bars and Via2 to Via4, TopVia1, the plate, its pad and TopVia2
    m2 = drawn.rows["m2"]
    row = m2["row"]
    units = M2["columns"]
    shares = strip_shares(M2["fingers"], drains=True)
    via1 = sum(1 for p in row.cell.polygons if (p.layer, p.datatype) == (19, 0)) // len(shares)
    strip_width = 2 * 0.145
    strip = (stacked_sheet(["Metal1", "Metal2"]) * M2["finger"] / strip_width / 3
             + sheet("Metal2") * (row.drain[1] - M2["finger"]) / strip_width + VIAS["Via1"] / via1)
    bar = sheet("Metal2") * (m2["reach"] - row.drain[0]) / (row.drain[3] - row.drain[1]) / 3
    plate, pad, lift = m2["plate"], m2["pad"], m2["lift"]
    paths["drain"] = {
        "strips": weighted(shares, strip) / units,
        "bars": bar / units,
        "vias": sum(VIAS[name] / count for name, count in drawn.cuts["drain"].items()),
        "plate": sheet("TopMetal1") * ((plate[2] - plate[0]) / 3 + (lift[0] + lift[2]) / 2 - plate[2]) / (plate[3] - plate[1]),
        "port vias": VIAS["TopVia2"] / drawn.cuts["drain_port"]["TopVia2"],
    }
    return paths


def wiring_text(drawn):
    gate_m1, parts_m1 = gate_resistance("m1", drawn)
    gate_m2, parts_m2 = gate_resistance("m2", drawn)
    paths = path_resistance(drawn)
    values = {"rdrawn_gate_m1": gate_m1, "rdrawn_gate_m2": gate_m2}
    for name in ("in", "src", "drain"):
        values[f"rdrawn_{name}"] = sum(paths[name].values())
    lines = ["* Generated by layout/lna_core.py --wiring from the drawn geometry of lna_core; do not edit",
             ".param " + " ".join(f"{name}={value:.4g}" for name, value in values.items())]

    def describe(name, parts):
        return f"* {name}: " + ", ".join(f"{part} {value:.4g}" for part, value in parts.items())

    lines.append(describe("rdrawn_gate_m1", parts_m1))
    lines.append(describe("rdrawn_gate_m2", parts_m2))
    for name in ("in", "src", "drain"):
        lines.append(describe(f"rdrawn_{name}", paths[name]))
    lines.append(f"* cuts at the port lifts: in TopVia2 x {drawn.cuts['in']['TopVia2']}, "
                 f"src TopVia2 x {drawn.cuts['src_port']['TopVia2']}, drain TopVia2 x {drawn.cuts['drain_port']['TopVia2']}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--wiring")
    args = parser.parse_args()
    if not args.gds and not args.wiring:
        parser.error("give a GDS path, --wiring PATH, or both")
    top, drawn = draw()
    if args.wiring:
        Path(args.wiring).write_text(wiring_text(drawn))
    if args.gds:
        write(top, args.gds)
