import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit import box, pcell, place, port, write  # noqa: E402
from layout.mos import finger_row  # noqa: E402
from lna.floorplan import LAYERS as METALS, VIAS  # noqa: E402

SIDE = 95.0
GRID = 0.005

# CUT RULES: size, space in arrays, enclosure by the metal above and below (um)
CUT = {
    "Via1": (0.19, 0.29, 0.05),
    "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.90, 1.06, 0.50),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# DEVICES, as in the schematic
M1 = dict(finger=1.81, length=0.13, fingers=4, units=20, columns=10, pitch=3.2)
M2 = dict(finger=1.95, length=0.13, fingers=5, units=10, columns=10, pitch=3.7)
CIN_SIDE = 36.45
COUT_SIDE = 9.47
CVCAS = (80.0, 45.0)  # w, l; 3600 um2 as the 60 um square of the first cut
R2 = (0.5, 32.12)

# FLOORPLAN OF THE BLOCK, lower left corners in um
CENTRE_X = 62.5  # centre line of the MOS arrays
ROW_Y = (6.0, 13.5)  # origins of the two M1 rows
M2_Y = 22.0
CIN_AT = (1.6, 1.6)
CVCAS_AT = (1.5, 48.3)
COUT_AT = (83.6, 33.6)
R2_AT = (39.6, 3.2)
MIM_MARGIN = 0.6

# PORTS ON THE EDGES (x0, y0, x1, y1)
IN_PORT = (0.0, 15.0, 12.0, 25.0)
SRC_PORT = (CENTRE_X - 5.0, 0.0, CENTRE_X + 5.0, 12.0)
DRAIN_PORT = (83.0, 19.5, SIDE, 29.5)
OUT_PORT = (85.5, 45.0, 90.5, SIDE)
GATE_BIAS_X = (39.6, 40.1)
VCAS_X = (45.0, 47.0)
VSS_PORT = (2.0, 93.3, 12.0, SIDE)

SRC_RAIL = 0.87  # Metal1 to Metal5 rail below a row, past the row's own source bar
PAD_HALF = 0.185  # gate pad and riser between units
SPINE_GAP = 0.5


@dataclass
class Drawn:
    """What the wiring estimate needs from the drawing, in um and cut counts."""

    cuts: dict = field(default_factory=dict)  # path -> via -> count
    wires: dict = field(default_factory=dict)  # path -> list of (metal, length, width, share)
    rows: dict = field(default_factory=dict)

    def add_cuts(self, path, counts):
        bucket = self.cuts.setdefault(path, {})
        for name, count in counts.items():
            bucket[name] = bucket.get(name, 0) + count

    def add_wire(self, path, metal, length, width, share=1.0):
        self.wires.setdefault(path, []).append((metal, length, width, share))


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    box(cell, layer, snap(x0), snap(y0), snap(x1), snap(y1))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """A centred array of square cuts filling a box less its margin, on the drawing grid."""
    columns = cut_grid(x1 - x0, size, space, margin)
    rows = cut_grid(y1 - y0, size, space, margin)
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cell, layer, x, y, x + size, y + size)


def cut_grid(length, size, space, margin):
    return max(0, int(math.floor((length - 2 * margin - size) / (size + space) + 1e-9)) + 1)


def stack(cell, x0, y0, x1, y1, low, high, metals=True):
    """Metal boxes from low to high with full via arrays between; returns the cuts per via."""
    first, last = STACK.index(low), STACK.index(high)
    counts = {}
    for name in STACK[first:last + 1]:
        if name in CUT:
            size, space, margin = CUT[name]
            columns = cut_grid(x1 - x0, size, space, margin)
            rows = cut_grid(y1 - y0, size, space, margin)
            if columns * rows == 0:
                raise ValueError(f"no room for {name} in {x1 - x0:.2f} x {y1 - y0:.2f} um")
            cuts(cell, name, x0, y0, x1, y1, size, space, margin)
            counts[name] = columns * rows
        elif metals:
            rect(cell, name, x0, y0, x1, y1)
    return counts


def cut_row(cell, name, x0, y0, x1, y1):
    size, space, margin = CUT[name]
    cuts(cell, name, x0, y0, x1, y1, size, space, margin)
    return cut_grid(x1 - x0, size, space, margin) * cut_grid(y1 - y0, size, space, margin)


# MOS ARRAYS

def array_left(spec, row):
    span = spec["columns"] * spec["pitch"] - (spec["pitch"] - row.width)
    return CENTRE_X - span / 2


def draw_row(top, row, spec, x_left, y0, drawn, name):
    """Place one row of units and draw its gate line, gate pads and risers and source rail."""
    columns, pitch = spec["columns"], spec["pitch"]
    origins = [x_left + i * pitch for i in range(columns)]
    for x in origins:
        place(top, row.cell, x, y0)

    # gate line over the unit straps, with a pad and a Metal2 riser in each gap
    gate = row.gate
    rect(top, "Metal1", origins[0] + gate[0], y0 + gate[1], origins[-1] + gate[2], y0 + gate[3])
    middle = y0 + (gate[1] + gate[3]) / 2
    gaps = [x + row.width + (pitch - row.width) / 2 for x in origins[:-1]]
    for x in gaps:
        rect(top, "Metal1", x - PAD_HALF, middle - 0.25, x + PAD_HALF, middle + 0.25)
        cut_row(top, "Via1", x - PAD_HALF, middle - 0.25, x + PAD_HALF, middle + 0.25)

    # source rail below the source bars, Metal1 to Metal4
    source = row.source
    rail = (origins[0] + source[0], y0 + source[1] - SRC_RAIL, origins[-1] + source[2], y0 + source[3])
    rect(top, "Metal1", *rail)
    drawn.rows[name] = dict(origins=origins, gaps=gaps, rail=rail, middle=middle, y0=y0)
    return drawn.rows[name]


def draw_m1(top, drawn):
    row = finger_row("nmos", "core_m1", M1["finger"], M1["length"], M1["fingers"])
    left = array_left(M1, row)
    spine = (CENTRE_X - 0.5, CENTRE_X + 0.5)
    buses = []
    for index, y0 in enumerate(ROW_Y):
        info = draw_row(top, row, M1, left, y0, drawn, f"m1_{index}")
        x0, ry0, x1, ry1 = info["rail"]

        # SOURCE: rail lifted to Metal5, split around the gate spine, then to the TopMetal1 plate
        drawn.add_cuts("src", stack(top, x0, ry0, x1, ry1, "Metal1", "Metal4"))
        for a, b in ((x0, spine[0] - SPINE_GAP), (spine[1] + SPINE_GAP, x1)):
            drawn.add_cuts("src", stack(top, a, ry0, b, ry1, "Metal4", "Metal5"))
            drawn.add_cuts("src", {"TopVia1": cut_row(top, "TopVia1", a, ry0 - 0.32, b, ry1 + 0.32)})

        # DRAIN (mid): Via2 on every drain bar onto a Metal3 line reaching both spines
        drain = row.drain
        line = (left - 1.9, y0 + drain[1] - 0.05, left + M1["columns"] * M1["pitch"] + 1.0, y0 + drain[3] + 0.05)
        rect(top, "Metal3", *line)
        for x in info["origins"]:
            cut_row(top, "Via2", x + drain[0], y0 + drain[1], x + drain[2], y0 + drain[3])

        # GATE: risers from the pads up to a Metal2 to Metal5 bus above the drain line
        bus = (info["gaps"][0] - PAD_HALF, y0 + drain[3] + 0.36, info["gaps"][-1] + PAD_HALF, y0 + drain[3] + 1.36)
        for x in info["gaps"]:
            rect(top, "Metal2", x - PAD_HALF, info["middle"] - 0.25, x + PAD_HALF, bus[3])
        drawn.add_cuts("gate_m1_bus", stack(top, *bus, "Metal2", "Metal5"))
        buses.append(bus)
    drawn.rows["m1"] = dict(row=row, left=left, spine=spine, buses=buses)

    # MID SPINES on Metal3 at both ends, from the lower row's line to the M2 source rail
    first = drawn.rows["m1_0"]
    lower = ROW_Y[0] + row.drain[1] - 0.05
    upper = M2_Y + row.source[3] - 0.2
    for x in (left - 1.9, left + M1["columns"] * M1["pitch"] + 0.2):
        rect(top, "Metal3", x, lower, x + 0.8, upper)
    del first

    # GATE TRUNK on Metal5 from Cin's plate to the centre spine
    trunk = (CIN_AT[0] + CIN_SIDE - 1.0, 0.5, spine[1], 2.5)
    rect(top, "Metal5", *trunk)
    rect(top, "Metal5", spine[0], trunk[1], spine[1], buses[-1][3])
    drawn.add_wire("gate_m1_trunk", "Metal5", spine[0] - trunk[0], trunk[3] - trunk[1])
    drawn.add_wire("gate_m1_spine_0", "Metal5", buses[0][1] - trunk[3] + (trunk[3] - trunk[1]) / 2, spine[1] - spine[0])
    drawn.add_wire("gate_m1_spine_1", "Metal5", buses[1][1] - buses[0][3] + (buses[0][3] - buses[0][1]) / 2, spine[1] - spine[0])

    # SOURCE PLATE on TopMetal1 over both rows, and the src port above it
    rails = [drawn.rows[f"m1_{i}"]["rail"] for i in range(2)]
    plate = (rails[0][0] - 0.5, rails[0][1] - 0.8, rails[0][2] + 0.5, buses[-1][3] + 0.1)
    rect(top, "TopMetal1", *plate)
    drawn.rows["src_plate"] = plate
    lift = (SRC_PORT[0], plate[1], SRC_PORT[2], SRC_PORT[3])
    drawn.add_cuts("src_port", stack(top, *lift, "TopMetal1", "TopMetal2", metals=False))
    port(top, "TopMetal2", "src", *SRC_PORT)


def draw_m2(top, drawn):
    row = finger_row("nmos", "core_m2", M2["finger"], M2["length"], M2["fingers"])
    left = array_left(M2, row)
    y0 = M2_Y
    info = draw_row(top, row, M2, left, y0, drawn, "m2")
    x0, ry0, x1, ry1 = info["rail"]

    # SOURCE (mid) rail, Metal1 to Metal3, met by the spines from below
    stack(top, x0, ry0, x1, ry1, "Metal1", "Metal3")

    # DRAIN: with an odd finger count the row's drain bar stops short of the last drain strip
    drain = row.drain
    strips = [s for s in sorted(shapes_of(row.cell, 10, 0)) if s[1] <= 0.0 and s[3] >= drain[3] - 1e-6]
    last = strips[-1]
    reach = max(drain[2], last[2])
    for x in info["origins"]:
        rect(top, "Metal2", x + drain[0], y0 + drain[1], x + reach, y0 + drain[3])
        drawn.add_cuts("drain", {"Via2": cut_row(top, "Via2", x + drain[0], y0 + drain[1], x + reach, y0 + drain[3])})
    line_x = (info["origins"][0] + drain[0], info["origins"][-1] + reach)
    rect(top, "Metal3", line_x[0], y0 + drain[1] - 0.05, line_x[1], y0 + drain[3] + 0.05)
    rail = (line_x[0], y0 + drain[1] - 0.05, line_x[1], y0 + drain[3] + 0.52)
    drawn.add_cuts("drain", {"Via3": cut_row(top, "Via3", line_x[0], rail[1], line_x[1], y0 + drain[3] + 0.05)})
    rect(top, "Metal4", *rail)
    drawn.add_cuts("drain", stack(top, *rail, "Metal4", "Metal5"))
    drawn.add_cuts("drain", {"TopVia1": cut_row(top, "TopVia1", rail[0], rail[1] - 0.32, rail[2], rail[3] + 0.32)})

    # DRAIN PLATE on TopMetal1 over the row, and its pad under the drain port
    plate = (x0 - 0.5, y0 - 0.5, x1 + 0.5, y0 + 5.0)
    rect(top, "TopMetal1", *plate)
    pad = (plate[2] - 0.1, DRAIN_PORT[1], DRAIN_PORT[0] + 9.0, DRAIN_PORT[3])
    rect(top, "TopMetal1", *pad)
    drawn.add_cuts("drain_port", stack(top, DRAIN_PORT[0], pad[1], pad[2], pad[3], "TopMetal1", "TopMetal2", metals=False))
    drawn.rows["drain_plate"] = (plate, pad, line_x, rail)

    # GATE (vcas): risers to a Metal2 to Metal4 bus above the drain rail, fed at its centre
    bus = (info["gaps"][0] - PAD_HALF, rail[3] + 0.3, info["gaps"][-1] + PAD_HALF, rail[3] + 0.8)
    for x in info["gaps"]:
        rect(top, "Metal2", x - PAD_HALF, info["middle"] - 0.25, x + PAD_HALF, bus[3])
    drawn.add_cuts("gate_m2_bus", stack(top, *bus, "Metal2", "Metal4"))
    drawn.rows["m2"] = dict(row=row, left=left, bus=bus, strips=strips)
    return bus


def shapes_of(cell, layer, datatype):
    out = []
    for polygon in cell.get_polygons(depth=None):
        if polygon.layer == layer and polygon.datatype == datatype:
            (a, b), (c, d) = polygon.bounding_box()
            out.append((round(a, 4), round(b, 4), round(c, 4), round(d, 4)))
    return out


# CAPACITORS, RESISTOR, VCAS, VSS

def draw_passives(top, drawn, vcas_bus):
    cin = pcell("cmim", "core_cin", w=f"{CIN_SIDE}u", l=f"{CIN_SIDE}u")
    place(top, cin, *CIN_AT)
    cvcas = pcell("cmim", "core_cvcas", w=f"{CVCAS[0]}u", l=f"{CVCAS[1]}u")
    place(top, cvcas, *CVCAS_AT)
    cout = pcell("cmim", "core_cout", w=f"{COUT_SIDE}u", l=f"{COUT_SIDE}u")
    place(top, cout, *COUT_AT)

    # INPUT on Cin's top plate
    port(top, "TopMetal2", "in", *IN_PORT)
    plate = (CIN_AT[0] + 0.325, CIN_AT[1] + 0.325)
    lift = (max(IN_PORT[0], plate[0]), IN_PORT[1], IN_PORT[2], IN_PORT[3])
    drawn.add_cuts("in", stack(top, *lift, "TopMetal1", "TopMetal2", metals=False))
    drawn.add_wire("in", "TopMetal2", (lift[0] + lift[2]) / 2 - IN_PORT[0], IN_PORT[3] - IN_PORT[1])

    # R2 from gate_bias (top) to the gate trunk (bottom)
    r2 = pcell("rppd", "core_r2", w=f"{R2[0]}u", l=f"{R2[1]}u", b="0")
    place(top, r2, *R2_AT)
    x, y = R2_AT
    low = (x - 0.25, 1.6, x + R2[0] + 0.25, 2.6)
    rect(top, "Metal1", low[0], low[1], low[2], y - 0.13)
    stack(top, *low, "Metal1", "Metal5")
    high = (x - 0.25, y + R2[1] + 0.55, x + R2[0] + 0.25, y + R2[1] + 1.55)
    rect(top, "Metal1", high[0], y + R2[1] + 0.13, high[2], high[3])
    stack(top, *high, "Metal1", "Metal4")
    rect(top, "Metal4", GATE_BIAS_X[0], high[1], GATE_BIAS_X[1], SIDE - 1.0)
    port(top, "Metal4", "gate_bias", GATE_BIAS_X[0], SIDE - 1.0, GATE_BIAS_X[1], SIDE)

    # VCAS: bus centre up to a stack onto Cvcas's top plate, and over to the port
    junction = (CENTRE_X - 2.0, 42.5, CENTRE_X + 2.0, 46.5)
    feed = (CENTRE_X - 1.0, vcas_bus[1], CENTRE_X + 1.0, junction[3])
    rect(top, "Metal4", *feed)
    drawn.add_wire("gate_m2_feed", "Metal4", junction[1] - vcas_bus[3], feed[2] - feed[0])
    stack(top, *junction, "Metal4", "TopMetal1")
    stack(top, *junction, "TopMetal1", "TopMetal2", metals=False)
    rect(top, "TopMetal2", junction[0], junction[1], junction[2], CVCAS_AT[1] + 4.0)
    cut_row(top, "TopVia2", junction[0], CVCAS_AT[1] + 0.4, junction[2], CVCAS_AT[1] + 4.0)
    rect(top, "Metal4", VCAS_X[0], 44.0, feed[0], 46.0)
    rect(top, "Metal4", VCAS_X[0], 44.0, VCAS_X[1], SIDE - 1.0)
    port(top, "Metal4", "vcas", VCAS_X[0], SIDE - 1.0, VCAS_X[1], SIDE)

    # DRAIN onto Cout's top plate; OUT from Cout's bottom plate
    top_plate = (COUT_AT[0] + 0.325, COUT_AT[1] + 0.325, COUT_AT[0] + COUT_SIDE - 0.325, COUT_AT[1] + COUT_SIDE - 0.325)
    reach = top_plate[1] + 5.0
    rect(top, "TopMetal2", DRAIN_PORT[0], DRAIN_PORT[3] - 0.1, DRAIN_PORT[0] + 10.0, reach)
    cut_row(top, "TopVia2", top_plate[0], top_plate[1], top_plate[2], reach)
    tab = (OUT_PORT[0], COUT_AT[1] + COUT_SIDE, OUT_PORT[2], COUT_AT[1] + COUT_SIDE + 6.3)
    rect(top, "Metal5", tab[0], tab[1] - 0.1, tab[2], tab[3])
    stack(top, tab[0], COUT_AT[1] + COUT_SIDE + 1.4, tab[2], tab[3], "Metal5", "TopMetal1")
    stack(top, tab[0], COUT_AT[1] + COUT_SIDE + 1.4, tab[2], tab[3], "TopMetal1", "TopMetal2", metals=False)
    port(top, "TopMetal2", "out", OUT_PORT[0], COUT_AT[1] + COUT_SIDE + 1.4, OUT_PORT[2], OUT_PORT[3])

    port(top, "TopMetal2", "drain", *DRAIN_PORT)
    port(top, "Metal5", "vss", *VSS_PORT)


def draw_ties(top, drawn):
    """ptap1 strips on every side of the MOS arrays, joined on Metal1 and lifted to Cvcas's plate."""
    m2 = drawn.rows["m2"]
    m2_span = (m2["left"], m2["left"] + M2["columns"] * M2["pitch"] - (M2["pitch"] - m2["row"].width))
    x0, x1 = m2_span[0] - 1.2, m2_span[1] + 1.2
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
    vcas_bus = draw_m2(top, drawn)
    draw_passives(top, drawn, vcas_bus)
    draw_ties(top, drawn)
    return top, drawn


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--wiring")
    args = parser.parse_args()
    top, drawn = draw()
    if args.gds:
        write(top, args.gds)
