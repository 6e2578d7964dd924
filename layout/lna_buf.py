import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit import box, pcell, place, port, write  # noqa: E402
from layout.mos import ENDCAP, STRAP, VIA1, VIA1_SPACE, cuts, device, finger_row  # noqa: E402

PREFIX = "buf"
WIDTH, HEIGHT = 30.0, 30.0
CUT = 0.19  # Via1 to Via3
PAD = 0.29  # metal around a cut
COLUMN = 0.29
TRACK = 0.30
METALS = {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3"), 3: ("Metal3", "Metal4")}
CUTS = {1: "Via1", 2: "Via2", 3: "Via3"}

top = gdstk.Cell("lna_buf")


def via(level, x, y):
    lower, upper = METALS[level]
    half = PAD / 2
    box(top, lower, x - half, y - half, x + half, y + half)
    box(top, upper, x - half, y - half, x + half, y + half)
    box(top, CUTS[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def lift(x, y):
    """Metal1 to Metal3, with the Metal2 between stretched to its minimum area (M2.d)."""
    via(1, x, y)
    via(2, x, y)
    box(top, "Metal2", x - PAD / 2, y - 0.26, x + PAD / 2, y + 0.26)


def column(layer, x, y0, y1, width=COLUMN):
    box(top, layer, x - width / 2, min(y0, y1) - PAD / 2, x + width / 2, max(y0, y1) + PAD / 2)


def track(layer, y, x0, x1, width=TRACK):
    box(top, layer, min(x0, x1) - PAD / 2, y - width / 2, max(x0, x1) + PAD / 2, y + width / 2)


def lifted_strip(x0, x1, y0, y1, width=COLUMN - 0.01):
    """A strip widened to a Metal1 column with Via1 cuts along it, covered by Metal2."""
    middle = (x0 + x1) / 2
    half = width / 2
    box(top, "Metal1", middle - half, y0, middle + half, y1)
    box(top, "Metal2", middle - half, y0, middle + half, y1)
    cuts(top, "Via1", middle - half, y0, middle + half, y1, VIA1, VIA1_SPACE, ENDCAP)
    return middle


# SUPPLY STRAPS
port(top, "Metal1", "vss", 0.0, 0.0, WIDTH, 2.0)
port(top, "Metal1", "vdd", 0.0, HEIGHT - 2.0, WIDTH, HEIGHT)
tap_p = pcell("ptap1", PREFIX, w="1u", l="1u")
tap_n = pcell("ntap1", PREFIX, w="1u", l="1u")
for index in range(7):
    place(top, tap_p, 1.0 + 4.5 * index, 0.5)

# TAIL
# 22 vbn units as rows of 12 and 10 fingers in one orientation, each between tied dummies of the
# same finger. Even rows put sources at both ends, so every drain strip is shared as in the
# schematic's ng = 22 card. The drains are joined by a Metal3 bar across the middle of the fingers
# and the sources by a Metal1 bar below, so no out wire runs beside the vbn gate strap.
TAIL_X = 3.08
OUT_X = 16.0
TAIL_ROWS = ((3.0, 12), (7.5, 10))
TAIL_FINGER = 2.0
NARROW = 0.21  # Via1 with 10 nm of metal beside it, to keep the drain strips clear of the gates
dummy = device("nmos", PREFIX, TAIL_FINGER, 1.0, 1)
TIE_Y = 12.0
SOURCE_BAR = (-0.73, -0.43)
for row_y, fingers in TAIL_ROWS:
    tail = device("nmos", PREFIX, TAIL_FINGER, 1.0, fingers)
    place(top, tail.cell, TAIL_X, row_y)
    for dummy_x in (0.8, TAIL_X + tail.width + 0.6):
        place(top, dummy.cell, dummy_x, row_y)
    box(top, "Metal1", TAIL_X + tail.strips[0][0], row_y + SOURCE_BAR[0], TAIL_X + tail.strips[-1][1],
        row_y + SOURCE_BAR[1])
    middle_y = row_y + TAIL_FINGER / 2
    for index, (x0, x1) in enumerate(tail.strips):
        if index % 2 == 0:
            box(top, "Metal1", TAIL_X + x0, row_y + SOURCE_BAR[0], TAIL_X + x1, row_y)
            continue
        middle = lifted_strip(TAIL_X + x0, TAIL_X + x1, row_y, row_y + TAIL_FINGER, NARROW)
        box(top, "Via2", middle - CUT / 2, middle_y - CUT / 2, middle + CUT / 2, middle_y + CUT / 2)
    drains = tail.strips[1::2]
    box(top, "Metal3", TAIL_X + drains[0][0] - 0.07, middle_y - TRACK / 2,
        max(TAIL_X + drains[-1][1] + 0.07, OUT_X + TRACK / 2), middle_y + TRACK / 2)

    # the right dummy drops to the vss strap (first row) or rises to the tie row (second)
    dummy_x = TAIL_X + tail.width + 0.6
    x0, x1 = dummy.strips[0][0], dummy.strips[-1][1]
    if row_y == TAIL_ROWS[0][0]:
        box(top, "Metal1", dummy_x + x0, 2.0, dummy_x + x1, row_y + dummy.gate[3])
    else:
        box(top, "Metal1", dummy_x + x0, row_y - 0.2, dummy_x + x1, TIE_Y + 0.5)
x0, x1 = dummy.strips[0][0], dummy.strips[-1][1]
box(top, "Metal1", 0.8 + x0, 2.0, 0.8 + x1, TIE_Y + 0.5)

# tail gates to vbn, on the left edge
g0, g1, g2, g3 = tail.gate
VBN_X = TAIL_X + g0 + 0.21
gate_ys = [row_y + (g1 + g3) / 2 for row_y, _ in TAIL_ROWS]
for y in gate_ys:
    via(1, VBN_X, y)
column("Metal2", VBN_X, gate_ys[0], gate_ys[1])
via(2, VBN_X, gate_ys[1])
track("Metal3", gate_ys[1], PAD / 2, VBN_X)
port(top, "Metal3", "vbn", 0.0, gate_ys[1] - TRACK / 2, 1.0, gate_ys[1] + TRACK / 2)

# tail sources (src) rise on a Metal2 column over the fifth strip
SRC_X = TAIL_X + (tail.strips[4][0] + tail.strips[4][1]) / 2
source_ys = [row_y + sum(SOURCE_BAR) / 2 for row_y, _ in TAIL_ROWS]
for y in source_ys:
    via(1, SRC_X, y)

# TIE ROW above the tail, joined to vss by the dummy columns
for index in range(10):
    place(top, tap_p, 0.8 + 2.0 * index, TIE_Y)
box(top, "Metal1", 0.8, TIE_Y + 0.03, 19.8, TIE_Y + 0.97)

# POWER-DOWN SWITCH xsw, sources on the tie row
SW_X, SW_Y = 1.0, 14.0
switch = finger_row("nmos", PREFIX, 5.0, 0.13, 2)
place(top, switch.cell, SW_X, SW_Y)
s0, s1, s2, s3 = switch.source
box(top, "Metal1", SW_X + s0, TIE_Y + 0.5, SW_X + s2, SW_Y + s3)
d0, d1, d2, d3 = switch.drain
switch_drain = (SW_X + (d0 + d2) / 2, SW_Y + (d1 + d3) / 2)
via(2, *switch_drain)
track("Metal3", switch_drain[1], switch_drain[0], SRC_X)
column("Metal2", SRC_X, source_ys[0], switch_drain[1])
via(2, SRC_X, switch_drain[1])

# INVERTER: xinvn on the tie row, xinvp turned over under the vdd strap
INV_X = 4.54
inv_n = device("nmos", PREFIX, 0.5, 0.13, 1)
inv_p = device("pmos", PREFIX, 1.0, 0.13, 1)
n_x = INV_X - (inv_n.strips[1][0] + inv_n.strips[1][1]) / 2
place(top, inv_n.cell, n_x, SW_Y)
x0, x1 = inv_n.strips[0]
box(top, "Metal1", n_x + x0, TIE_Y + 0.5, n_x + x1, SW_Y + 0.5)
lifted_strip(n_x + inv_n.strips[1][0], n_x + inv_n.strips[1][1], SW_Y, SW_Y + 0.5)

P_Y = 26.5
p_x = INV_X + (inv_p.strips[1][0] + inv_p.strips[1][1]) / 2
place(top, inv_p.cell, p_x, P_Y, rotation=math.pi)
x0, x1 = inv_p.strips[0]
box(top, "Metal1", p_x - x1, P_Y, p_x - x0, HEIGHT - 2.0)
lifted_strip(p_x - inv_p.strips[1][1], p_x - inv_p.strips[1][0], P_Y - 1.0, P_Y)
box(top, "NWell", 1.6, 24.3, 6.2, HEIGHT - 1.6)
place(top, tap_n, 2.2, 26.4)
box(top, "Metal1", 2.28, 26.43, 3.12, HEIGHT - 2.0)

# pdb from both drains to the switch gate
column("Metal2", INV_X, SW_Y + 0.25, P_Y - 0.5)
g0, g1, g2, g3 = switch.gate
switch_gate_y = SW_Y + (g1 + g3) / 2
box(top, "Metal1", SW_X + g2, SW_Y + g1, INV_X + PAD / 2, SW_Y + g3)
via(1, INV_X, switch_gate_y)

# pd from the top edge to both gates
PD_X = 3.3
n_gate_y = SW_Y + (inv_n.gate[1] + inv_n.gate[3]) / 2
box(top, "Metal1", PD_X - PAD / 2, SW_Y + inv_n.gate[1], n_x + inv_n.gate[2], SW_Y + inv_n.gate[3])
via(1, PD_X, n_gate_y)
p_gate = (p_x - inv_p.gate[2], P_Y - inv_p.gate[3], p_x - inv_p.gate[0], P_Y - inv_p.gate[1])
p_gate_y = (p_gate[1] + p_gate[3]) / 2
box(top, "Metal1", PD_X - PAD / 2, p_gate[1], p_gate[2], p_gate[3])
via(1, PD_X, p_gate_y)
column("Metal2", PD_X, n_gate_y, HEIGHT - PAD / 2)
port(top, "Metal2", "pd", PD_X - 0.3, HEIGHT - 1.0, PD_X + 0.3, HEIGHT)

# FOLLOWER
# Four 4 um fingers beside the coupling capacitor. The gate reaches the capacitor's bottom plate
# through one via stack and 1 um of Metal5, so the 6.5 GHz path stays short and wide. Sources are
# joined on Metal1 below and the narrow drain strips rise on Metal2 past the gate strap to vdd.
FOLLOW_X, FOLLOW_Y = 12.8, 17.0
FOLLOW_FINGER = 4.0
follow = device("nmos", PREFIX, FOLLOW_FINGER, 0.13, 4)
place(top, follow.cell, FOLLOW_X, FOLLOW_Y)
source_y = FOLLOW_Y + sum(SOURCE_BAR) / 2
box(top, "Metal1", FOLLOW_X + follow.strips[0][0], FOLLOW_Y + SOURCE_BAR[0], OUT_X + PAD / 2,
    FOLLOW_Y + SOURCE_BAR[1])
lift(OUT_X, source_y)
drain_top = FOLLOW_Y + follow.gate[3] + 0.6
drain_xs = []
for index, (x0, x1) in enumerate(follow.strips):
    if index % 2 == 0:
        box(top, "Metal1", FOLLOW_X + x0, FOLLOW_Y + SOURCE_BAR[0], FOLLOW_X + x1, FOLLOW_Y)
        continue
    drain_xs.append(lifted_strip(FOLLOW_X + x0, FOLLOW_X + x1, FOLLOW_Y, FOLLOW_Y + FOLLOW_FINGER, NARROW))
    box(top, "Metal2", drain_xs[-1] - NARROW / 2, FOLLOW_Y, drain_xs[-1] + NARROW / 2, drain_top)
box(top, "Metal2", drain_xs[0] - NARROW / 2, drain_top - STRAP, drain_xs[-1] + NARROW / 2, drain_top)
drain_x = sum(drain_xs) / 2
column("Metal2", drain_x, drain_top, HEIGHT - 1.0)
via(1, drain_x, HEIGHT - 1.0)

STACK = (17.3, FOLLOW_Y + (follow.gate[1] + follow.gate[3]) / 2)
g0, g1, g2, g3 = follow.gate
box(top, "Metal1", FOLLOW_X + g0, FOLLOW_Y + g1, STACK[0], FOLLOW_Y + g3)
place(top, pcell("via_stack", PREFIX, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2), *STACK)

# out: tail drains and the follower source on a Metal3 column up to the top edge
column("Metal3", OUT_X, TAIL_ROWS[0][0] + TAIL_FINGER / 2, HEIGHT - PAD / 2, TRACK)
port(top, "Metal3", "out", OUT_X - TRACK / 2, HEIGHT - 1.0, OUT_X + TRACK / 2, HEIGHT)

# COUPLING CAPACITOR
# The cap sits at the lower right, over the tail's right dummy, so that the in port's row is free for
# the stopper. Its top plate keeps the 1.64 um TopMetal1 space below the port.
CAP_X, CAP_Y = 18.9, 6.65
place(top, pcell("cmim", PREFIX, w="10u", l="10u"), CAP_X, CAP_Y)
plate_top = CAP_Y + 10.6
box(top, "Metal5", STACK[0], STACK[1] - 0.5, CAP_X + 0.4, STACK[1] + 0.5)
box(top, "Metal5", CAP_X - 0.6, plate_top - 0.1, CAP_X + 0.4, STACK[1] + 0.5)

# GATE STOPPER xrstop between the in port and the top plate (inr)
# The rppd lies along y as the PCell draws it. Its heads reach TopMetal1 through 4 by 4 stacks, which
# add about 3 ohm each to its 230 ohm.
STOP_X, STOP_Y = 26.6, 18.3
IN_STACK = (28.95, 20.4)
INR_STACK = (25.15, 18.4)
place(top, pcell("rppd", PREFIX, w="2u", l="1.5u", b="0"), STOP_X, STOP_Y)
wide_stack = pcell("via_stack", PREFIX, b_layer="Metal1", t_layer="TopMetal1", vn_columns=4, vn_rows=4,
                   vt1_columns=2, vt1_rows=2)
place(top, wide_stack, *IN_STACK)
place(top, wide_stack, *INR_STACK)
box(top, "Metal1", STOP_X + 0.02, STOP_Y + 1.63, IN_STACK[0] + 0.05, STOP_Y + 2.2)
box(top, "Metal1", INR_STACK[0] + 0.75, INR_STACK[1] - 0.72, STOP_X + 1.98, STOP_Y - 0.13)
box(top, "TopMetal1", INR_STACK[0] - 1.05, CAP_Y + 9.9, INR_STACK[0] + 1.05, INR_STACK[1])
port(top, "TopMetal1", "in", 27.9, 18.4, WIDTH, 22.4)

# GATE RESISTOR xrb along x above the follower, from vdd to the gate
RB_Y, RB_RIGHT = 24.2, 17.6
place(top, pcell("rhigh", PREFIX, w="0.5u", l="9u", b="0"), RB_RIGHT, RB_Y, rotation=math.pi / 2)
head_right, head_left = RB_RIGHT + 0.28, RB_RIGHT - 9.0 - 0.28
box(top, "Metal1", head_right - 0.23, STACK[1], head_right + 0.23, RB_Y + 0.48)
box(top, "Metal1", STACK[0], STACK[1] - 0.31, head_right + 0.23, STACK[1] + 0.31)
box(top, "Metal1", head_left - 0.15, RB_Y + 0.02, head_left + 0.15, HEIGHT - 2.0)

(left, bottom), (right, upper) = top.bounding_box()
if left < 0.0 or bottom < 0.0 or right > WIDTH or upper > HEIGHT:
    raise RuntimeError(f"drawn outside the footprint: {left, bottom, right, upper}")
write(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_buf.gds")
