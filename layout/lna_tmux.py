import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit import box, pcell, place, port, write  # noqa: E402
from layout.mos import VIA1, VIA1_SPACE, ENDCAP, cuts, device, finger_row  # noqa: E402
from layout.route import Router  # noqa: E402

PREFIX = "tmux"
WIDTH, HEIGHT = 15.0, 15.0
CUT = 0.19  # Via1 to Via3
PAD = 0.29  # metal around a cut
LONG = 0.52  # a lone pad between two cuts, long enough for the Metal2 and Metal3 minimum area
STRIP = 0.28  # a diffusion strip widened to take its Via1 column
SPACE = 0.21  # between wires of different nets on Metal2 to Metal4
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]

top = gdstk.Cell("lna_tmux")
router = Router(top, SPACE)
metal = router.metal


def stack(net, x, y, lower, upper):
    """Cuts from Metal<lower> to Metal<upper> at one point. The end pads are square, and the
    pads between two cuts are lengthened along y to their layer's minimum area."""
    half = PAD / 2
    for level in range(lower, upper + 1):
        reach = half if level in (lower, upper) else LONG / 2
        metal(METALS[level - 1], net, x - half, y - reach, x + half, y + reach)
    for level in range(lower, upper):
        box(top, CUTS[level - 1], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def lift(net, x0, x1, y0, y1, lift_y0, lift_y1):
    """A diffusion strip widened on Metal1 over its whole length, with Via1 cuts and Metal2 over
    lift_y0 to lift_y1 only. Returns the strip's middle."""
    middle = (x0 + x1) / 2
    half = STRIP / 2
    box(top, "Metal1", middle - half, y0, middle + half, y1)
    metal("Metal2", net, middle - half, lift_y0, middle + half, lift_y1)
    cuts(top, "Via1", middle - half, lift_y0, middle + half, lift_y1, VIA1, VIA1_SPACE, ENDCAP)
    return middle


def single(kind, finger_width, length, x, y, flip=False):
    """A one-finger device; with flip its gate bar faces down. Returns the device, the strips'
    (x0, x1), its diffusion's (y0, y1) and the gate strap in block um."""
    made = device(kind, PREFIX, finger_width, length, 1)
    place(top, made.cell, x, y, x_reflection=flip)
    strips = [(x + s0, x + s1) for s0, s1 in made.strips]
    g0, g1, g2, g3 = made.gate
    if flip:
        return made, strips, (y - finger_width, y), (x + g0, y - g3, x + g2, y - g1)
    return made, strips, (y, y + finger_width), (x + g0, y + g1, x + g2, y + g3)


# SUPPLY STRAPS AND TIES
VSS_TOP = 1.1
VDD_BOTTOM = 13.75
port(top, "Metal1", "vss", 0.0, 0.0, WIDTH, VSS_TOP)
port(top, "Metal1", "vdd", 0.0, VDD_BOTTOM, WIDTH, HEIGHT)
tap_p = pcell("ptap1", PREFIX, w="1u", l="1u")
tap_n = pcell("ntap1", PREFIX, w="1u", l="1u")
for tap_x in (0.3, 3.3, 6.3, 9.3, 12.3):
    place(top, tap_p, tap_x, 0.05)
for tap_x in (3.0, 6.0, 10.0, 13.0):
    place(top, tap_n, tap_x, VDD_BOTTOM)

# One NWell for every PMOS, 0.8 um clear of xn2's diffusion
NWELL_BOTTOM = 9.2
box(top, "NWell", 0.0, NWELL_BOTTOM, WIDTH, HEIGHT)

ROW_N = 2.2  # diffusion bottom of the NMOS row
ROW_P = 12.7  # diffusion top of the PMOS row, whose gates face down
SEL_Y = 5.05  # Metal4 sel track, on the xn2 gate strap
SELB_Y = 10.35  # Metal4 selb track
SEL_X = 0.5  # Metal3 sel spine at the left edge
SELB_X = 1.66  # Metal2 selb column on the inverter's output strips
MID_X = 9.3  # Metal3 mid spine
PAD_X = 7.5  # Metal3 pad spine under the pad port
IN_X = 14.6  # Metal3 in spine at the right edge

# SELECT INVERTER, beside the sel port
made, strips, (d0, d1), gate = single("nmos", 0.5, 0.13, 1.0, ROW_N)  # xinvn
box(top, "Metal1", strips[0][0], VSS_TOP, strips[0][1], d0)
lift("selb", *strips[1], d0, d1, d0, d1)
box(top, "Metal1", SEL_X - PAD / 2, gate[1], gate[2], gate[3])
stack("sel", SEL_X, (gate[1] + gate[3]) / 2, 1, 3)
sel_bottom = (gate[1] + gate[3]) / 2

made, strips, (d0, d1), gate = single("pmos", 1.0, 0.13, 1.0, ROW_P, flip=True)  # xinvp
box(top, "Metal1", strips[0][0], d1, strips[0][1], VDD_BOTTOM)
lift("selb", *strips[1], d0, d1, d0, d1)
box(top, "Metal1", SEL_X - PAD / 2, gate[1], gate[2], gate[3])
stack("sel", SEL_X, (gate[1] + gate[3]) / 2, 1, 3)
sel_top = (gate[1] + gate[3]) / 2

metal("Metal3", "sel", SEL_X - PAD / 2, sel_bottom, SEL_X + PAD / 2, sel_top)
metal("Metal2", "selb", SELB_X - STRIP / 2, ROW_N, SELB_X + STRIP / 2, ROW_P)

# SHUNT on mid, between the inverter and the pad-side devices
made, strips, (d0, d1), gate = single("nmos", 1.0, 0.13, 4.5, ROW_N)  # xshunt
box(top, "Metal1", strips[0][0], VSS_TOP, strips[0][1], d0)
box(top, "Metal1", strips[1][0], ROW_N - 0.73, strips[1][1], d1)
shunt_via = gate[0] - 0.5
box(top, "Metal1", shunt_via - PAD / 2, gate[1], gate[2], gate[3])
shunt_gate_y = (gate[1] + gate[3]) / 2
stack("selb", shunt_via, shunt_gate_y, 1, 2)
metal("Metal2", "selb", SELB_X, shunt_gate_y - PAD / 2, shunt_via, shunt_gate_y + PAD / 2)
shunt_mid = strips[1][0]

# IN-SIDE HALF: xn1 (4 x 5 um) and xp1 (4 x 2.5 um), sources on mid and drains on in
# xn1 keeps 5 um fingers because its resistance rises with narrower ones (3 % at 2.5 um, slow_cold).
XN1_X = 11.3
xn1 = finger_row("nmos", PREFIX, 5.0, 0.13, 4)
place(top, xn1.cell, XN1_X, ROW_N)
s0, s1, s2, s3 = xn1.source
mid_low = ROW_N + (s1 + s3) / 2
box(top, "Metal1", shunt_mid, ROW_N + s1, XN1_X + s2, ROW_N + s3)
stack("mid", MID_X, mid_low, 1, 3)
d0, d1, d2, d3 = xn1.drain
metal("Metal2", "in", XN1_X + d0, ROW_N + d1, IN_X + PAD / 2, ROW_N + d3)
in_low = ROW_N + (d1 + d3) / 2
stack("in", IN_X, in_low, 2, 3)
g0, g1, g2, g3 = xn1.gate
xn1_via = XN1_X + g0 - 0.375
box(top, "Metal1", xn1_via - PAD / 2, ROW_N + g1, XN1_X + g2, ROW_N + g3)
xn1_gate_y = ROW_N + (g1 + g3) / 2
stack("sel", xn1_via, xn1_gate_y, 1, 4)

XP1_X = 11.5
xp1 = finger_row("pmos", PREFIX, 2.5, 0.13, 4)
place(top, xp1.cell, XP1_X, ROW_P, x_reflection=True)
s0, s1, s2, s3 = xp1.source
mid_high = ROW_P - (s1 + s3) / 2
box(top, "Metal1", MID_X - PAD / 2, ROW_P - s3, XP1_X + s2, ROW_P - s1)
stack("mid", MID_X, mid_high, 1, 3)
d0, d1, d2, d3 = xp1.drain
metal("Metal2", "in", XP1_X + d0, ROW_P - d3, IN_X + PAD / 2, ROW_P - d1)
in_high = ROW_P - (d1 + d3) / 2
stack("in", IN_X, in_high, 2, 3)
g0, g1, g2, g3 = xp1.gate
xp1_via = XP1_X + g0 - 0.725
box(top, "Metal1", xp1_via - PAD / 2, ROW_P - g3, XP1_X + g2, ROW_P - g1)
box(top, "Metal1", xp1_via - PAD / 2, ROW_P - g3, xp1_via + PAD / 2, SELB_Y + PAD / 2)
stack("selb", xp1_via, SELB_Y, 1, 4)

metal("Metal3", "mid", MID_X - PAD / 2, mid_low, MID_X + PAD / 2, mid_high)
metal("Metal3", "in", IN_X - PAD / 2, in_low, IN_X + PAD / 2, in_high)

# PAD-SIDE HALF: xn2 and xp2 straight under the pad port, their pad strips on the pad spine
# Both are single fingers whose left strip lies on PAD_X. xn2's gate faces down onto the sel track,
# and its strips are lifted only above 6.1 um to stay clear of the gate's cuts.
xn2_top = SEL_Y + 3.35
made, strips, (d0, d1), gate = single("nmos", 3.0, 0.13, PAD_X - 0.15, xn2_top, flip=True)  # xn2
pad_low = d1 - PAD / 2 - 0.01
lift("pad", *strips[0], d0, d1, 6.1, d1)
stack("pad", PAD_X, pad_low, 2, 3)
middle = lift("mid", *strips[1], d0, d1, 6.1, d1)
metal("Metal2", "mid", middle - STRIP / 2, pad_low - PAD / 2, MID_X, pad_low + PAD / 2)
stack("mid", MID_X, pad_low, 2, 3)
xn2_via = (gate[0] + gate[2]) / 2
box(top, "Metal1", xn2_via - 0.2, gate[1] - 0.015, xn2_via + 0.2, gate[3] + 0.015)  # M1.d
stack("sel", xn2_via, SEL_Y, 1, 4)

made, strips, (d0, d1), gate = single("pmos", 2.0, 0.3, PAD_X - 0.15, ROW_P, flip=True)  # xp2
pad_high = d0 + 1.0
lift("pad", *strips[0], d0, d1, d0, d1)
stack("pad", PAD_X, pad_high, 2, 3)
middle = lift("mid", *strips[1], d0, d1, d0, d1)
metal("Metal2", "mid", middle - STRIP / 2, d1 - 0.5, MID_X, d1 - 0.5 + PAD)
stack("mid", MID_X, d1 - 0.5 + PAD / 2, 2, 3)
xp2_via = PAD_X - 0.6
box(top, "Metal1", xp2_via - PAD / 2, gate[1], gate[2], gate[3])
stack("selb", xp2_via, SELB_Y, 1, 4)

# SELECT TRACKS ON METAL4
stack("sel", SEL_X, SEL_Y, 3, 4)
metal("Metal4", "sel", SEL_X - PAD / 2, SEL_Y - PAD / 2, xn1_via + PAD / 2, SEL_Y + PAD / 2)
metal("Metal4", "sel", xn1_via - PAD / 2, SEL_Y - PAD / 2, xn1_via + PAD / 2, xn1_gate_y)
stack("selb", SELB_X, SELB_Y, 2, 4)
metal("Metal4", "selb", SELB_X - PAD / 2, SELB_Y - PAD / 2, xp1_via + PAD / 2, SELB_Y + PAD / 2)

# PORTS
# pad rises through a via stack onto the TopMetal1 landing of the atp route
PAD_Y = 14.0
riser = pcell("via_stack", PREFIX, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
              vt1_columns=1, vt1_rows=1)
place(top, riser, PAD_X, PAD_Y)
metal("Metal3", "pad", PAD_X - PAD / 2, pad_low, PAD_X + PAD / 2, PAD_Y)
port(top, "TopMetal1", "pad", PAD_X - 2.5, PAD_Y - 1.0, PAD_X + 2.5, HEIGHT)
port(top, "Metal3", "in", IN_X - PAD / 2, 8.45, WIDTH, 8.95)
stack("sel", SEL_X, 7.2, 2, 3)
port(top, "Metal2", "sel", 0.0, 7.05, SEL_X + PAD / 2, 7.35)

router.check_spacing()
(left, bottom), (right, upper) = top.bounding_box()
if left < 0.0 or bottom < 0.0 or right > WIDTH or upper > HEIGHT:
    raise RuntimeError(f"drawn outside the footprint: {left, bottom, right, upper}")
write(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_tmux.gds")
