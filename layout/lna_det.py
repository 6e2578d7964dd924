import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit import box, pcell, place, port, write  # noqa: E402
from layout.mos import device, split_gates  # noqa: E402
from layout.route import PAD, Channels, Router  # noqa: E402

PREFIX = "det"
WIDTH, HEIGHT = 55.0, 50.0
COLUMN = 0.29  # Metal2 risers
TRACK = 0.30  # Metal3 tracks
TRACK_PITCH = 0.72
TRUNK = 0.50  # Metal4 trunks
SPACE = 0.22  # between wires of different nets on Metal2 to Metal4
QUARTER = 1.5707963267948966

top = gdstk.Cell("lna_det")
router = Router(top, SPACE)
metal, via, stacked = router.metal, router.via, router.stacked


# CHANNELS: Metal3 tracks, one a net, joined across channels by Metal4 trunks
# cn runs over the copy fingers and collects their drains. gdet keeps a free track either side.
CHANNELS = {
    "c0": (7.6, ["pd", "pdb", "src", "pgate", "vbn", "ddet", "drep"]),
    "cn": (21.1, ["out", "", "", "rest"]),
    "c1": (29.0, ["ddet", "drep", "", "gdet", "", "grep"]),
    "c2": (40.6, ["out", "rest", "pgate", "ddet", "drep"]),
    "c3": (45.0, ["out", "rest", "pgate", "pd", "pdb", "topout", "toprest"]),
}
TRUNKS = {"topout": 0.78, "toprest": 1.78, "pd": 19.4, "pdb": 20.2, "pgate": 21.0, "vbn": 21.8,
          "ddet": 22.6, "drep": 23.4, "grep": 26.5, "out": 31.0, "rest": 32.0, "gdet": 41.2}
channels = Channels(router, PREFIX, CHANNELS, TRACK_PITCH, COLUMN)
track_y, track_x = channels.track_y, channels.track_x
riser, wide_strip, single = channels.riser, channels.wide_strip, channels.single
trunk_y = {net: [] for net in TRUNKS}


def mirror(kind, x, y, finger_width, length, fingers, drains, gate_taps, rail_top, channel):
    """A mirror row of open fingers: even strips drop to the rail, odd strips rise to the net that
    drains lists for them, and the gate is lifted above the source strips in gate_taps."""
    made = device(kind, PREFIX, finger_width, length, fingers)
    place(top, made.cell, x, y)
    for index, (x0, x1) in enumerate(made.strips):
        if index % 2 == 0:
            box(top, "Metal1", x + x0, rail_top, x + x1, y)
            continue
        net = drains[index // 2]
        middle = wide_strip(net, x + x0, x + x1, y, y + finger_width)
        riser(channel, net, middle, y + finger_width)
    g0, g1, g2, g3 = made.gate
    for index in gate_taps:
        x0, x1 = made.strips[index]
        tap_x = x + (x0 + x1) / 2
        via(1, gate_taps[index], tap_x, y + (g1 + g3) / 2)
        riser(channel, gate_taps[index], tap_x, y + (g1 + g3) / 2)
    return x + made.width


# SUPPLY STRAPS
VSS_Y = (15.8, 17.3)
VDD_Y = (48.0, 50.0)
port(top, "Metal1", "vss", 2.5, VSS_Y[0], WIDTH, VSS_Y[1])
port(top, "Metal1", "vdd", 1.6, VDD_Y[0], WIDTH, VDD_Y[1])
tap_p = pcell("ptap1", PREFIX, w="1u", l="1u")
tap_n = pcell("ntap1", PREFIX, w="1u", l="1u")
for index in range(13):
    place(top, tap_p, 5.0 + 4.0 * index, VSS_Y[0] + 0.25)

# DIVIDERS
# The four rppd lie along x at the bottom edge, the out divider below the rest divider. Each
# upper resistor's free head (topout, toprest) sits at the left edge under its trunk, and the
# lower resistor's far head drops to vss on a Metal2 column.
DIVIDERS = (("out", "topout", 0.6, 30.3), ("rest", "toprest", 2.0, 31.3))
for net, head_net, y, right in DIVIDERS:
    upper = pcell("rppd", PREFIX, w="0.5u", l="29.12u")
    lower = pcell("rppd", PREFIX, w="0.5u", l="7.28u")
    lower_right = right + 0.28 + 0.86 + 7.68
    place(top, upper, right, y, rotation=QUARTER)  # xrtout, xrtrest
    place(top, lower, lower_right, y, rotation=QUARTER)  # xrbout, xrbrest
    head_y = y + 0.25
    stacked(head_net, right - 29.52, head_y, (1, 2, 3))
    trunk_y[head_net].append(head_y)
    box(top, "Metal1", right + 0.13, head_y - 0.15, lower_right - 7.68 + 0.15, head_y + 0.15)
    stacked(net, TRUNKS[net], head_y, (1, 2, 3))
    trunk_y[net].append(head_y)
    ground_x = lower_right + 0.28
    via(1, "vss", ground_x, head_y)
    metal("Metal2", "vss", ground_x - COLUMN / 2, head_y, ground_x + COLUMN / 2, VSS_Y[0] + 0.6)
    via(1, "vss", ground_x, VSS_Y[0] + 0.6)

# CAPACITORS
# crep and cin are alike and side by side, in one orientation. crep's bottom plate reaches the vss
# strap through a Metal5 tongue.
CREP = (25.0, 3.6)
CIN = (37.0, 3.6)
place(top, pcell("cmim", PREFIX, w="10u", l="10u"), *CREP)
place(top, pcell("cmim", PREFIX, w="10u", l="10u"), *CIN)
plate_top = CREP[1] + 10.6
strap_mid = sum(VSS_Y) / 2
tongue_x = CREP[0] + 4.7
box(top, "Metal5", tongue_x - 0.5, plate_top - 0.1, tongue_x + 0.5, strap_mid + 0.35)
stacked("vss", tongue_x, strap_mid, (1, 2, 3))
box(top, "Via4", tongue_x - 0.095, strap_mid - 0.095, tongue_x + 0.095, strap_mid + 0.095)
box(top, "Metal4", tongue_x - 0.3, strap_mid - 0.3, tongue_x + 0.3, strap_mid + 0.3)

# crep's top plate (grep) rises above the plate onto its trunk
GREP_CAP = (TRUNKS["grep"], 15.0)
place(top, pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                 vt1_columns=1, vt1_rows=1), *GREP_CAP)
box(top, "TopMetal1", GREP_CAP[0] - 0.82, CREP[1] + 8.5, GREP_CAP[0] + 0.82, GREP_CAP[1] + 0.82)
trunk_y["grep"].append(GREP_CAP[1])

# cin's top plate (in) comes down to the port, its bottom plate (gdet) rises on a tongue to its trunk
IN_X = CIN[0] + 5.0
place(top, pcell("via_stack", PREFIX, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                 vt1_columns=1, vt1_rows=1), IN_X, 0.9)
box(top, "TopMetal1", IN_X - 0.82, 0.08, IN_X + 0.82, CIN[1] + 1.0)
port(top, "Metal3", "in", IN_X - 0.25, 0.0, IN_X + 0.25, 0.9)
gdet_tongue = CIN[1] + 11.4
box(top, "Metal5", TRUNKS["gdet"] - 0.35, plate_top - 0.1, TRUNKS["gdet"] + 0.35, gdet_tongue + 0.31)
place(top, pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2),
      TRUNKS["gdet"], gdet_tongue)
trunk_y["gdet"].append(gdet_tongue)

# SMALL NMOS ROW at the bottom left, on a vss bar of its own joined to the strap
ROW_S = 4.6
bar_s = (2.5, ROW_S - 0.73, 18.4, ROW_S - 0.43)
box(top, "Metal1", *bar_s)
box(top, "Metal1", bar_s[0], bar_s[1], bar_s[0] + 0.7, VSS_Y[0])
x = 4.0
for spec in [
    ("nmos", 0.5, 0.13, 1, ["vss", "pdb"], "pd"),  # xinvn
    ("nmos", 1.0, 0.13, 1, ["vss", "src"], "pdb"),  # xsw
    ("nmos", 2.0, 1.0, 1, ["src", "pgate"], "vbn"),  # xtail
    ("nmos", 0.5, 0.13, 1, ["vss", "ddet"], "pd"),  # xpulld
    ("nmos", 0.5, 0.13, 1, ["vss", "drep"], "pd"),  # xpullr
]:
    x = single(spec, x, ROW_S, "vss", bar_s[3], "c0", gap=0.6)
if x > bar_s[2]:
    raise RuntimeError(f"small NMOS row ends at {x:.2f}")

# NMOS ROW on the vss strap
# The copies are units of two 10 um fingers, each with a gate of its own, in shared diffusion:
# a tied unit at either end and O R R O six times between them, so that both copies share one
# centroid. The drains are collected by the cn tracks over the fingers. The detector and the replica
# follow as single fingers in one orientation, D X R R X D.
ROW_N = 18.3
rail_n = VSS_Y[1]
FINGER = 10.0
units = ["tie"] + ["out", "rest", "rest", "out"] * 6 + ["tie"]
copies = split_gates("nmos", PREFIX, FINGER, 0.25, [2] * len(units))
COPY_X = 2.5
place(top, copies.cell, COPY_X, ROW_N)
for index, (x0, x1) in enumerate(copies.strips):
    if index % 2 == 0:
        box(top, "Metal1", COPY_X + x0, rail_n, COPY_X + x1, ROW_N)
for unit, (x0, x1), strap in zip(units, copies.strips[1::2], copies.gate):
    if unit == "tie":
        box(top, "Metal1", COPY_X + x0, rail_n, COPY_X + x1, ROW_N + strap[1] + 0.01)
        continue
    gate_net = "ddet" if unit == "out" else "drep"
    middle = wide_strip(unit, COPY_X + x0, COPY_X + x1, ROW_N, ROW_N + FINGER - 0.4)
    via(2, unit, middle, track_y[("cn", unit)])
    track_x[("cn", unit)].append(middle)
    gate_y = ROW_N + (strap[1] + strap[3]) / 2
    via(1, gate_net, middle, gate_y)
    riser("c1", gate_net, middle, gate_y)

DETECTOR = ("nmos", FINGER, 0.25, 1)
singles = {"D": DETECTOR + ([], "tie"), "X": DETECTOR + (["vss", "ddet"], "gdet"),
           "R": DETECTOR + (["vss", "drep"], "grep")}
x = COPY_X + copies.width + 0.4
for name in "DXRRXD":
    x = single(singles[name], x, ROW_N, "vss", rail_n, "c1", gap=0.4)
if x > 47.0:
    raise RuntimeError(f"NMOS row ends at {x:.2f}")

# GATE RETURNS
# Both rhigh lie along x at the right of the row, their diode heads to the right.
for right, y, drain, gate in ((54.0, 24.6, "ddet", "gdet"), (53.0, 26.0, "drep", "grep")):
    place(top, pcell("rhigh", PREFIX, w="0.5u", l="3.3u"), right, y, rotation=QUARTER)
    for head_x, head_net in ((right + 0.28, drain), (right - 3.58, gate)):
        via(1, head_net, head_x, y + 0.25)
        riser("c1", head_net, head_x, y + 0.25)

# PMOS ROWS
# One NWell. Both rows start with twelve 4 um fingers of the branch sources at l = 2 um, whose drain
# strips carry O R R O O R in the first row and R O O R R O in the second. The first row ends with
# the two diode sources side by side, the second with the reference diode, the inverter, the pull-up
# and the divider heads, which start past the first row's diode sources so that their risers pass.
ROW_P1, ROW_P2 = 35.8, 42.6
MIRROR_P = 2.5
box(top, "NWell", 1.6, 33.1, WIDTH - 0.2, 47.9)
bar_p1 = (1.6, ROW_P1 - 0.73, 41.0, ROW_P1 - 0.43)
bar_p2 = (1.6, ROW_P2 - 0.73, 54.6, ROW_P2 - 0.43)
box(top, "Metal1", *bar_p1)
box(top, "Metal1", *bar_p2)
box(top, "Metal1", 1.6, bar_p1[1], 2.3, VDD_Y[0])
for index in range(9):
    tap_x = 3.0 + 4.5 * index
    place(top, tap_n, tap_x, bar_p1[1] - 1.3)
    box(top, "Metal1", tap_x + 0.08, bar_p1[1] - 0.4, tap_x + 0.92, bar_p1[1])

TAPS = {2: "pgate", 10: "pgate"}
x = mirror("pmos", MIRROR_P, ROW_P1, 4.0, 2.0, 12, ["out", "rest", "rest", "out", "out", "rest"], TAPS,
           bar_p1[3], "c2")  # xpout and xprest
x = single(("pmos", 4.0, 2.0, 1, ["vdd", "ddet"], "pgate"), x + 0.6, ROW_P1, "vdd", bar_p1[3], "c2")  # xsdet
x = single(("pmos", 4.0, 2.0, 1, ["vdd", "drep"], "pgate"), x, ROW_P1, "vdd", bar_p1[3], "c2")  # xsrep
if x > bar_p1[2]:
    raise RuntimeError(f"PMOS row one ends at {x:.2f}")
P2_SINGLES = x + 0.3

mirror("pmos", MIRROR_P, ROW_P2, 4.0, 2.0, 12, ["rest", "out", "out", "rest", "rest", "out"], TAPS,
       bar_p2[3], "c3")  # xpout and xprest
x = P2_SINGLES
for spec in [
    ("pmos", 4.0, 2.0, 1, ["vdd", "pgate"], "pgate"),  # xpdiode
    ("pmos", 1.0, 0.13, 1, ["vdd", "pdb"], "pd"),  # xinvp
    ("pmos", 0.5, 0.13, 1, ["vdd", "pgate"], "pdb"),  # xpullp
    ("pmos", 2.5, 0.13, 4, ["vdd", "topout", "vdd", "topout", "vdd"], "pd"),  # xhout
    ("pmos", 2.5, 0.13, 4, ["vdd", "toprest", "vdd", "toprest", "vdd"], "pd"),  # xhrest
]:
    x = single(spec, x, ROW_P2, "vdd", bar_p2[3], "c3", gap=0.45)
if x > WIDTH - 0.3:
    raise RuntimeError(f"PMOS row two ends at {x:.2f}")

# TRACKS AND TRUNKS
for (channel, net), xs in track_x.items():
    if not xs and not (channel == "cn" and net == "out"):
        continue
    y = track_y[(channel, net)]
    if net in TRUNKS:
        via(3, net, TRUNKS[net], y)
        xs = xs + [TRUNKS[net]]
        trunk_y[net].append(y)
    left = 0.0 if (channel, net) == ("cn", "out") else min(xs) - PAD / 2
    metal("Metal3", net, left, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)

# out leaves on its cn track at the left edge toward the test switch
OUT_Y = track_y[("cn", "out")]
port(top, "Metal3", "out", 0.0, OUT_Y - TRACK / 2, 1.0, OUT_Y + TRACK / 2)

# vbn comes up from the bottom edge on its trunk
via(3, "vbn", TRUNKS["vbn"], 0.6)
trunk_y["vbn"].append(0.6)
port(top, "Metal3", "vbn", TRUNKS["vbn"] - 0.25, 0.0, TRUNKS["vbn"] + 0.25, 0.75)

# pd leaves at the top edge on Metal2 above its c3 track
pd_y = track_y[("c3", "pd")]
via(2, "pd", TRUNKS["pd"], pd_y)
metal("Metal2", "pd", TRUNKS["pd"] - COLUMN / 2, pd_y, TRUNKS["pd"] + COLUMN / 2, HEIGHT)
port(top, "Metal2", "pd", TRUNKS["pd"] - COLUMN / 2, HEIGHT - 0.6, TRUNKS["pd"] + COLUMN / 2, HEIGHT)

for net, ys in trunk_y.items():
    if not ys:
        continue
    x = TRUNKS[net]
    metal("Metal4", net, x - TRUNK / 2, min(ys) - PAD / 2, x + TRUNK / 2, max(ys) + PAD / 2)

router.check_spacing()
(left, bottom), (right, upper) = top.bounding_box()
if left < 0.0 or bottom < 0.0 or right > WIDTH or upper > HEIGHT:
    raise RuntimeError(f"drawn outside the footprint: {left, bottom, right, upper}")
write(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_det.gds")
