import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit import box, pcell, place, port, write  # noqa: E402
from layout.mos import cuts, device  # noqa: E402
from layout.route import PAD, Channels, Router  # noqa: E402

PREFIX = "det"
WIDTH, HEIGHT = 55.0, 50.0
COLUMN = 0.29  # Metal2 risers
TRACK = 0.30  # Metal3 tracks
TRACK_PITCH = 0.72
TRUNK = 0.50  # Metal4 trunks
SPACE = 0.22  # between wires of different nets on Metal2 to Metal4

top = gdstk.Cell("lna_det")
router = Router(top, SPACE)
metal, via, stacked = router.metal, router.via, router.stacked


# CHANNELS: Metal3 tracks, one a net, joined across channels by Metal4 trunks
# The tracks run over the devices where there is room, because only Metal2 rises through them.
CHANNELS = {
    "c0": (9.6, ["gbias", "gdet", "grep"]),
    "c1": (23.5, ["nrep", "out", "pd", "pdb", "gbias", "src", "pgate", "", "gdet", "", "vbn", "ddet", "drep", "grep"]),
    "c2": (40.7, ["out", "ddet"]),
    "c3": (45.5, ["pd", "pdb", "pgate", "gbias", "drep", "nrep"]),
    "c4": (49.3, ["top"]),
}
TRUNKS = {"out": 4.8, "vbn": 33.8, "gdet": 46.2, "grep": 48.0, "gbias": 48.8, "pgate": 49.6, "pdb": 50.4,
          "pd": 51.2, "ddet": 52.0, "drep": 52.8, "nrep": 53.6}
# Every fF on gdet lowers the gate swing by about 1.3 % of the rise. The detector gates therefore
# reach cin's plate on a trunk of their own over the left dummy, with a free track either side, and
# the gdet trunk on the right only joins the gate return.
MIRROR_N = 3.9
DETECTOR_X = MIRROR_N + device("nmos", PREFIX, 4.0, 1.0, 26).width + 0.3
GDET_UP = DETECTOR_X + device("nmos", PREFIX, 10.0, 0.25, 1).width / 2
channels = Channels(router, PREFIX, CHANNELS, TRACK_PITCH, COLUMN)
track_y, track_x = channels.track_y, channels.track_x
riser, wide_strip, single = channels.riser, channels.wide_strip, channels.single
trunk_y = {net: [] for net in TRUNKS}


def mirror(kind, x, y, finger_width, length, fingers, drains, gate_taps, rail, rail_top, channel):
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


# RESISTOR DIVIDER
# Both lie along y as the PCell draws them, against the left edge. Their lower heads meet at out.
RES_Y = 1.0
RTOP_X, RBOT_X = 0.6, 2.5
place(top, pcell("rppd", PREFIX, w="1u", l="47.75u"), RTOP_X, RES_Y)  # xrtop
place(top, pcell("rppd", PREFIX, w="1u", l="11.69u"), RBOT_X, RES_Y)  # xrbot
head_low = RES_Y - 0.28
box(top, "Metal1", RTOP_X + 0.02, head_low - 0.15, TRUNKS["out"] + PAD / 2, head_low + 0.15)
stacked("out", TRUNKS["out"], head_low, (1, 2, 3))
trunk_y["out"].append(head_low)
rtop_head = RES_Y + 47.75 + 0.28
stacked("top", RTOP_X + 0.5, rtop_head, (1, 2))
track_x[("c4", "top")].append(RTOP_X + 0.5)

# SUPPLY STRAPS
VSS_Y = (15.8, 17.3)
VDD_Y = (48.0, 50.0)
port(top, "Metal1", "vss", RBOT_X, VSS_Y[0], WIDTH, VSS_Y[1])
port(top, "Metal1", "vdd", RBOT_X, VDD_Y[0], WIDTH, VDD_Y[1])
box(top, "Metal1", RBOT_X + 0.02, RES_Y + 11.69 + 0.13, RBOT_X + 0.98, VSS_Y[0])  # xrbot to vss
tap_p = pcell("ptap1", PREFIX, w="1u", l="1u")
tap_n = pcell("ntap1", PREFIX, w="1u", l="1u")
for index in range(13):
    place(top, tap_p, 5.0 + 4.0 * index, VSS_Y[0] + 0.25)

# CAPACITORS
# cin and crep are alike and side by side, in one orientation; cf is beside them. The bottom plates
# of cf and crep reach the vss strap through a Metal5 tongue and a stack of cuts.
CF = (6.8, 0.6)
CREP = (22.8, 2.6)
CIN = (34.8, 2.6)
place(top, pcell("cmim", PREFIX, w="14u", l="14u"), *CF)
place(top, pcell("cmim", PREFIX, w="10u", l="10u"), *CREP)
place(top, pcell("cmim", PREFIX, w="10u", l="10u"), *CIN)
strap_mid = sum(VSS_Y) / 2
for tongue_x, plate_top in ((CF[0] + 6.7, CF[1] + 14.6), (CREP[0] + 4.7, CREP[1] + 10.6)):
    box(top, "Metal5", tongue_x - 0.5, plate_top - 0.1, tongue_x + 0.5, strap_mid + 0.35)
    stacked("vss", tongue_x, strap_mid, (1, 2, 3))
    box(top, "Via4", tongue_x - 0.095, strap_mid - 0.095, tongue_x + 0.095, strap_mid + 0.095)
    box(top, "Metal4", tongue_x - 0.3, strap_mid - 0.3, tongue_x + 0.3, strap_mid + 0.3)

# cf's top plate (out) goes left to the out trunk on TopMetal1
cf_mid = CF[1] + 7.0
place(top, pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                 vt1_columns=1, vt1_rows=1), TRUNKS["out"], cf_mid)
box(top, "TopMetal1", TRUNKS["out"] - 0.82, cf_mid - 0.82, CF[0] + 1.0, cf_mid + 0.82)
trunk_y["out"].append(cf_mid)

# crep's top plate (grep) drops above the plate onto its own track
GREP_CAP = (CREP[0] + 8.2, 14.4)
place(top, pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                 vt1_columns=1, vt1_rows=1), *GREP_CAP)
box(top, "TopMetal1", GREP_CAP[0] - 0.82, CREP[1] + 9.5, GREP_CAP[0] + 0.82, GREP_CAP[1] + 0.82)
via(3, "grep", *GREP_CAP)
CHANNELS["grep_cap"] = (GREP_CAP[1], ["grep"])
track_y[("grep_cap", "grep")] = GREP_CAP[1]
track_x[("grep_cap", "grep")] = [GREP_CAP[0]]

# cin's top plate (in) comes down to the port, its bottom plate (gdet) right to its trunk
IN_X = CIN[0] + 5.2
place(top, pcell("via_stack", PREFIX, b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                 vt1_columns=1, vt1_rows=1), IN_X, 0.9)
box(top, "TopMetal1", IN_X - 0.82, 0.08, IN_X + 0.82, CIN[1] + 1.0)
port(top, "Metal3", "in", IN_X - 0.25, 0.0, IN_X + 0.25, 0.9)
cin_mid = CIN[1] + 5.0
box(top, "Metal5", CIN[0] + 10.0, cin_mid - 0.3, TRUNKS["gdet"] + 0.35, cin_mid + 0.3)
place(top, pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2),
      TRUNKS["gdet"], cin_mid)
trunk_y["gdet"].append(cin_mid)

gdet_tongue = CIN[1] + 11.4
box(top, "Metal5", GDET_UP - 0.35, CIN[1] + 10.5, GDET_UP + 0.35, gdet_tongue + 0.31)
place(top, pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2),
      GDET_UP, gdet_tongue)

# GATE RETURNS
# Both rhigh lie along x at the bottom right, their gbias heads to the right.
for right, y, net in ((54.2, 1.0, "gdet"), (53.2, 2.5, "grep")):
    place(top, pcell("rhigh", PREFIX, w="0.5u", l="3.3u"), right, y, rotation=1.5707963267948966)
    for head_x, head_net in ((right + 0.28, "gbias"), (right - 3.58, net)):
        via(1, head_net, head_x, y + 0.25)
        riser("c0", head_net, head_x, y + 0.25)

# NMOS ROW
# The mirror and the detector group sit on the vss strap. The detector, the replica and the bias
# diode are single 10 um fingers in one orientation, D B X R R X B D, so that the three share one
# centroid.
ROW_N = 18.3
rail_n = VSS_Y[1]
x = mirror("nmos", MIRROR_N, ROW_N, 4.0, 1.0, 26, ["out"] * 6 + ["nrep"] + ["out"] * 6,
           {6: "nrep", 20: "nrep"}, "vss", rail_n, "c1")  # xnr1 (centre strip) and xnr2
DETECTOR = ("nmos", 10.0, 0.25, 1)
units = {"D": DETECTOR + ([], "tie"), "B": DETECTOR + (["vss", "gbias"], "gbias"),
         "X": DETECTOR + (["vss", "ddet"], "gdet"), "R": DETECTOR + (["vss", "drep"], "grep")}
x = DETECTOR_X
for name in "DBXRRXBD":
    x = single(units[name], x, ROW_N, "vss", rail_n, "c1", gap=0.4)
if x > WIDTH - 0.5:
    raise RuntimeError(f"NMOS row ends at {x:.2f}")

# SMALL NMOS ROW above the mirror, on a vss bar of its own
# It starts above the mirror's out track, so that its strips clear the mirror's risers.
ROW_S = 24.6
bar_s = (RBOT_X + 0.4, ROW_S - 0.73, 14.0, ROW_S - 0.43)
box(top, "Metal1", *bar_s)
box(top, "Metal1", bar_s[0], rail_n, bar_s[0] + 0.7, bar_s[3])
x = 5.0
for spec in [
    ("nmos", 0.5, 0.13, 1, ["vss", "pdb"], "pd"),  # xinvn
    ("nmos", 0.5, 0.13, 1, ["vss", "gbias"], "pd"),  # xpulln
    ("nmos", 1.0, 0.13, 1, ["vss", "src"], "pdb"),  # xsw
    ("nmos", 2.0, 1.0, 1, ["src", "pgate"], "vbn"),  # xtail
]:
    x = single(spec, x, ROW_S, "vss", bar_s[3], "c1", gap=0.45)
if x > bar_s[2]:
    raise RuntimeError(f"small NMOS row ends at {x:.2f}")

# PMOS ROWS
# One NWell. Row one is xhead, twelve of xpd2's 2 um fingers and the xpd1 diode, a single 4 um finger
# as in the schematic, at the row's end. The other twelve lie in the same orientation right under
# the first twelve (row zero), and their drains and gates rise straight into the strips above.
# Row two starts with the replica mirror, xpr1 (drep) and xpr2 (nrep) as two 4 um fingers on one
# shared source strip, in the same orientation.
ROW_P0, ROW_P1, ROW_P2 = 33.2, 38.0, 42.6
box(top, "NWell", 4.0, 32.0, WIDTH - 1.0, 47.9)
box(top, "Metal1", RBOT_X, ROW_P0 - 0.73, RBOT_X + 1.0, VDD_Y[0])
bar_p1 = (RBOT_X, ROW_P1 - 0.73, 51.5, ROW_P1 - 0.43)
box(top, "Metal1", *bar_p1)
for index in range(11):
    tap_x = 4.6 + 4.5 * index
    place(top, tap_n, tap_x, bar_p1[1] - 1.3)
    box(top, "Metal1", tap_x + 0.08, bar_p1[1] - 0.4, tap_x + 0.92, bar_p1[1])

xhead = device("pmos", PREFIX, 5.0, 0.13, 2)
HEAD_X = 4.6
place(top, xhead.cell, HEAD_X, ROW_P1)
for (x0, x1), net in zip(xhead.strips, ["vdd", "top", "vdd"]):
    if net == "vdd":
        box(top, "Metal1", HEAD_X + x0, bar_p1[3], HEAD_X + x1, ROW_P1)
    else:
        head_top = wide_strip("top", HEAD_X + x0, HEAD_X + x1, ROW_P1, ROW_P1 + 5.0)
        riser("c4", "top", head_top, ROW_P1 + 5.0)
pd_x = HEAD_X + (xhead.strips[-1][0] + xhead.strips[-1][1]) / 2 + 0.6
g0, g1, g2, g3 = xhead.gate
box(top, "Metal1", HEAD_X + g0, ROW_P1 + g1, pd_x + PAD / 2, ROW_P1 + g3)
via(1, "pd", pd_x, ROW_P1 + (g1 + g3) / 2)
metal("Metal2", "pd", pd_x - COLUMN / 2, ROW_P1 + (g1 + g3) / 2, pd_x + COLUMN / 2, HEIGHT)
via(2, "pd", pd_x, track_y[("c3", "pd")])
track_x[("c3", "pd")].append(pd_x)
port(top, "Metal2", "pd", pd_x - COLUMN / 2, HEIGHT - 0.6, pd_x + COLUMN / 2, HEIGHT)

MIRROR_P = 7.6
OUT_TAPS = {2: "ddet", 10: "ddet"}
x = mirror("pmos", MIRROR_P, ROW_P1, 2.0, 2.0, 12, ["out"] * 6, OUT_TAPS, "vdd", bar_p1[3], "c2")  # xpd2
single(("pmos", 4.0, 2.0, 1, ["vdd", "ddet"], "ddet"), x + 0.6, ROW_P1, "vdd", bar_p1[3], "c2")  # xpd1

# row zero, the rest of xpd2
lower = device("pmos", PREFIX, 2.0, 2.0, 12)
place(top, lower.cell, MIRROR_P, ROW_P0)
bar_p0 = (RBOT_X, ROW_P0 - 0.73, MIRROR_P + lower.strips[-1][1], ROW_P0 - 0.43)
box(top, "Metal1", *bar_p0)
for index, (x0, x1) in enumerate(lower.strips):
    if index % 2 == 0:
        box(top, "Metal1", MIRROR_P + x0, bar_p0[3], MIRROR_P + x1, ROW_P0)
        continue
    middle = wide_strip("out", MIRROR_P + x0, MIRROR_P + x1, ROW_P0, ROW_P0 + 2.0)
    metal("Metal2", "out", middle - COLUMN / 2 + 0.005, ROW_P0 + 2.0, middle + COLUMN / 2 - 0.005, ROW_P1)
g0, g1, g2, g3 = lower.gate
for index in OUT_TAPS:
    x0, x1 = lower.strips[index]
    tap_x = MIRROR_P + (x0 + x1) / 2
    via(1, "ddet", tap_x, ROW_P0 + (g1 + g3) / 2)
    metal("Metal2", "ddet", tap_x - COLUMN / 2, ROW_P0 + (g1 + g3) / 2, tap_x + COLUMN / 2, ROW_P1 + (g1 + g3) / 2)

# Row two's source bar stops short of xhead and reaches vdd at its right end.
bar_p2 = (MIRROR_P - 0.3, ROW_P2 - 0.73, 29.5, ROW_P2 - 0.43)
box(top, "Metal1", *bar_p2)
box(top, "Metal1", bar_p2[2] - 0.5, bar_p2[1], bar_p2[2], VDD_Y[0])
x = MIRROR_P
for spec, channel in [
    (("pmos", 4.0, 2.0, 2, ["drep", "vdd", "nrep"], "drep"), "c3"),  # xpr1 and xpr2
    (("pmos", 4.0, 1.0, 1, ["vdd", "pgate"], "pgate"), "c3"),  # xpdiode
    (("pmos", 4.0, 1.0, 1, ["vdd", "gbias"], "pgate"), "c3"),  # xpfeed
    (("pmos", 1.0, 0.13, 1, ["vdd", "pdb"], "pd"), "c3"),  # xinvp
    (("pmos", 0.5, 0.13, 1, ["vdd", "pgate"], "pdb"), "c3"),  # xpullp
    (("pmos", 0.5, 0.13, 1, ["vdd", "drep"], "pdb"), "c3"),  # xpullr
]:
    x = single(spec, x, ROW_P2, "vdd", bar_p2[3], channel)

# xpulld drops its drain to the ddet track below the row and lifts its gate to pdb
pull = device("pmos", PREFIX, 0.5, 0.13, 1)
place(top, pull.cell, x, ROW_P2)
(s0, s1), (d0, d1) = pull.strips
box(top, "Metal1", x + s0, bar_p2[3], x + s1, ROW_P2)
middle = wide_strip("ddet", x + d0, x + d1, ROW_P2, ROW_P2 + 0.5)
riser("c2", "ddet", middle, ROW_P2)
gate_x = x + (d0 + d1) / 2 + 0.6
g0, g1, g2, g3 = pull.gate
box(top, "Metal1", x + g0, ROW_P2 + g1, gate_x + PAD / 2, ROW_P2 + g3)
via(1, "pdb", gate_x, ROW_P2 + (g1 + g3) / 2)
riser("c3", "pdb", gate_x, ROW_P2 + (g1 + g3) / 2)
if gate_x + 0.5 > bar_p2[2]:
    raise RuntimeError(f"PMOS row two ends at {gate_x:.2f}")

# TRACKS AND TRUNKS
for (channel, net), xs in track_x.items():
    if not xs:
        continue
    y = track_y[(channel, net)]
    if (channel, net) == ("c1", "gdet"):
        via(3, net, GDET_UP, y)
        xs = xs + [GDET_UP]
    elif net in TRUNKS and channel != "c4":
        via(3, net, TRUNKS[net], y)
        xs = xs + [TRUNKS[net]]
        trunk_y[net].append(y)
    metal("Metal3", net, min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)

# out leaves on the left edge toward the test switch
OUT_Y = 21.1
via(3, "out", TRUNKS["out"], OUT_Y)
metal("Metal3", "out", 0.0, OUT_Y - TRACK / 2, TRUNKS["out"], OUT_Y + TRACK / 2)
port(top, "Metal3", "out", 0.0, OUT_Y - TRACK / 2, 1.0, OUT_Y + TRACK / 2)

# vbn comes up from the bottom edge on its trunk
via(3, "vbn", TRUNKS["vbn"], 0.6)
trunk_y["vbn"].append(0.6)
port(top, "Metal3", "vbn", TRUNKS["vbn"] - 0.25, 0.0, TRUNKS["vbn"] + 0.25, 0.75)

gdet_top = track_y[("c1", "gdet")]
metal("Metal4", "gdet", GDET_UP - TRUNK / 2, gdet_tongue - 0.3, GDET_UP + TRUNK / 2, gdet_top + PAD / 2)
for net, ys in trunk_y.items():
    x = TRUNKS[net]
    metal("Metal4", net, x - TRUNK / 2, min(ys) - PAD / 2, x + TRUNK / 2, max(ys) + PAD / 2)

router.check_spacing()
(left, bottom), (right, upper) = top.bounding_box()
if left < 0.0 or bottom < 0.0 or right > WIDTH or upper > HEIGHT:
    raise RuntimeError(f"drawn outside the footprint: {left, bottom, right, upper}")
write(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_det.gds")
