import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.kit import box, pcell, place, port, write  # noqa: E402
from layout.mos import cuts, device, finger_row  # noqa: E402
from layout.route import PAD, Channels, Router  # noqa: E402

PREFIX = "bias"
WIDTH, HEIGHT = 123.0, 70.0
COLUMN = 0.29  # Metal2 risers
TRACK = 0.30  # Metal3 tracks
TRACK_PITCH = 0.72
TRUNK = 0.50  # Metal4 trunks
SPACE = 0.22  # between wires of different nets on Metal2 to Metal4

top = gdstk.Cell("lna_bias")
router = Router(top, SPACE, tolerance=0.001)  # 1 nm of rounding at exact 0.22 um spacings
metal, via = router.metal, router.via


# CHANNELS: Metal3 tracks, one a net, joined across channels by Metal4 trunks
CHANNELS = {
    "n": (9.0, ["nbd", "na", "nref", "nb", "sense", "pd", "pdb", "vbn", "gate_bias", "vcas", "rs", "d2r", "vcn",
                "ncs", "nv", "npv"]),
    "p1": (44.0, ["nb", "nref", "d2r", "vbn", "sense", "pd"]),
    "p2": (58.7, ["nb", "nref", "d2r", "vbn", "pd", "pdb", "vcas", "vcn"]),
}
# Ports and trunks toward the core keep their places from the right edge, which the block grows away from.
TRUNKS = {"pd": WIDTH - 107.0, "sense": 4.5, "pdb": 6.0, "nref": 7.5, "nb": 9.0, "vbn": 10.5, "vcn": 12.0,
          "vcas": WIDTH - 26.0, "gate_bias": WIDTH - 23.5, "d2r": WIDTH - 6.5}
channels = Channels(router, PREFIX, CHANNELS, TRACK_PITCH, COLUMN)
track_y, track_x = channels.track_y, channels.track_x
riser, wide_strip, single = channels.riser, channels.wide_strip, channels.single
trunk_y = {net: [] for net in TRUNKS}


# SUPPLY STRAPS
port(top, "Metal1", "vss", 0.0, 0.0, WIDTH, 2.0)
port(top, "Metal1", "vdd", 0.0, HEIGHT - 2.0, WIDTH, HEIGHT)
tap_p = pcell("ptap1", PREFIX, w="1u", l="1u")
tap_n = pcell("ntap1", PREFIX, w="1u", l="1u")
for index in range(int((WIDTH - 3.0) / 4.0) + 1):
    place(top, tap_p, 1.5 + 4.0 * index, 0.5)

# NMOS ROW
# Every device sits on the vss strap. The gm pair is four groups of B B A B B between tied dummies,
# single 0.6 um fingers in one orientation, so that its centroid is shared.
ROW_N = 3.2
GM_PAIR = ("nmos", 0.6, 0.13, 1)
gm_b = GM_PAIR + (["rs", "nbd"], "nref")
gm_a = GM_PAIR + (["vss", "na"], "nref")
dummy = GM_PAIR + ([], "tie")
row_n = [
    dummy, *[gm_b, gm_b, gm_a, gm_b, gm_b] * 4, dummy,
    ("nmos", 4.0, 0.5, 8, ["na", "nref"] * 4 + ["na"], "vcn"),  # xmxa
    ("nmos", 4.0, 0.5, 8, ["nbd", "nb"] * 4 + ["nbd"], "vcn"),  # xmxb
    ("nmos", 4.0, 0.5, 1, ["ncs", "vcn"], "vcn"),  # xmc
    ("nmos", 0.3, 0.13, 1, ["vss", "sense"], "nref"),  # xmnsd
    ("nmos", 1.0, 0.13, 1, ["vss", "nb"], "sense"),  # xmst
    ("nmos", 0.5, 0.13, 1, ["vss", "pdb"], "pd"),  # xmnpdi
    ("nmos", 1.0, 0.13, 1, ["vss", "nref"], "pd"),  # xmnpd_nref
    ("nmos", 0.5, 0.13, 1, ["vss", "sense"], "pd"),  # xmnpd_sense
    ("nmos", 0.5, 0.13, 1, ["vss", "vbn"], "pd"),  # xmnpd_vbn
    ("nmos", 2.0, 1.0, 1, ["vss", "vbn"], "vbn"),  # xmnbn
    ("nmos", 2.0, 1.0, 1, ["vss", "nv"], "nv"),  # xmnv
    ("nmos", 2.0, 1.0, 1, ["vss", "gate_bias"], "nv"),  # xmsh
    ("nmos", 2.0, 0.13, 1, ["vss", "gate_bias"], "pd"),  # xmnpd_gate
    ("nmos", 1.0, 0.13, 1, ["vss", "vcas"], "pd"),  # xmnpd_vcas
]
x = 3.0
for spec in row_n:
    x = single(spec, x, ROW_N, "vss", 2.0, "n")

# M3 AND THE M2 REPLICA
# Both M3 units come from the call that draws the core's M1 unit, in its orientation.
m3 = finger_row("nmos", PREFIX, 1.78, 0.13, 4)
m2r = finger_row("nmos", PREFIX, 1.87, 0.13, 5)
m3_x = [x + 0.6, x + 0.6 + m3.width + 0.6]
m2r_x = m3_x[1] + m3.width + 1.5
for unit_x in m3_x:
    place(top, m3.cell, unit_x, ROW_N)
    s0, s1, s2, s3 = m3.source
    box(top, "Metal1", unit_x + s0, 2.0, unit_x + s2, ROW_N + s1)
g0, g1, g2, g3 = m3.gate
gate_x = m3_x[0] + g0 - 0.6
box(top, "Metal1", gate_x - PAD / 2, ROW_N + g1, m3_x[1] + g2, ROW_N + g3)
via(1, "gate_bias", gate_x, ROW_N + (g1 + g3) / 2)
riser("n", "gate_bias", gate_x, ROW_N + (g1 + g3) / 2)
box(top, "Metal1", m3_x[0] + m3.source[0], ROW_N + m3.source[1], m3_x[1] + m3.source[2], ROW_N + m3.source[3])

# m3d runs from the M3 drain bars down the gap to the replica's source bar
d0, d1, d2, d3 = m3.drain
link_x = m3_x[1] + m3.width + 0.75
metal("Metal2", "m3d", m3_x[0] + d0, ROW_N + d1, link_x + PAD / 2, ROW_N + d3)
s0, s1, s2, s3 = m2r.source
link_y = ROW_N + (s1 + s3) / 2
metal("Metal2", "m3d", link_x - COLUMN / 2, link_y, link_x + COLUMN / 2, ROW_N + d3)
via(1, "m3d", link_x, link_y)
box(top, "Metal1", link_x - PAD / 2, ROW_N + s1, m2r_x + s2, ROW_N + s3)

place(top, m2r.cell, m2r_x, ROW_N)
d0, d1, d2, d3 = m2r.drain
metal("Metal2", "d2r", m2r_x + d0, ROW_N + d1, m2r_x + d2, ROW_N + d3)
riser("n", "d2r", m2r_x + (d0 + d2) / 2, ROW_N + d3)
g0, g1, g2, g3 = m2r.gate
gate_x = m2r_x + m2r.width + 0.45
box(top, "Metal1", m2r_x + g0, ROW_N + g1, gate_x + PAD / 2, ROW_N + g3)
via(1, "vcas", gate_x, ROW_N + (g1 + g3) / 2)
riser("n", "vcas", gate_x, ROW_N + (g1 + g3) / 2)
row_n_end = gate_x + 0.5

# LEVEL SHIFT PMOS
# xmpv and xmpr sit in a well of their own on vcas at the end of the NMOS row, over a vcas bar
# clear of the vss strap.
WELL_X = row_n_end + 0.8
VCAS_BAR = (2.3, 2.6)
ISLAND_Y = 3.4
tap_x = WELL_X + 0.6
place(top, tap_n, tap_x, ISLAND_Y)
x = tap_x + 1.6
for spec in [("pmos", 4.0, 1.0, 1, ["vcas", "npv"], "npv"),  # xmpv
             ("pmos", 4.0, 1.0, 1, ["vcas", "d2r"], "npv")]:  # xmpr
    x = single(spec, x, ISLAND_Y, "vcas", VCAS_BAR[1], "n")
well_end = x
box(top, "NWell", WELL_X, VCAS_BAR[0] - 0.2, well_end, ISLAND_Y + 5.0)
box(top, "Metal1", tap_x, VCAS_BAR[0], well_end - 0.6, VCAS_BAR[1])
box(top, "Metal1", tap_x + 0.08, VCAS_BAR[1], tap_x + 0.92, ISLAND_Y + 0.5)
via(1, "vcas", tap_x + 0.5, (VCAS_BAR[0] + VCAS_BAR[1]) / 2)
riser("n", "vcas", tap_x + 0.5, (VCAS_BAR[0] + VCAS_BAR[1]) / 2)

# RESISTORS
# All lie along x, turned from the PCell's vertical body, with their heads lifted to the channel.
# The four rref are stacked in one orientation, their heads joined on Metal1.
RES_Y = 20.8
TIE_Y = 31.0
RREF_PITCH = 2.0


def resistor(width, length, right, nets, copies=1, kind="rppd", y=RES_Y):
    made = pcell(kind, PREFIX, w=f"{width}u", l=f"{length}u")
    for copy in range(copies):
        place(top, made, right, y + copy * RREF_PITCH, rotation=1.5707963267948966)
    middle_y = y + width / 2
    heads = [right + 0.28, right - length - 0.28]  # the PCell's lower and upper heads
    for head_x, net in zip(heads, nets):
        if copies > 1:
            box(top, "Metal1", head_x - PAD / 2, middle_y, head_x + PAD / 2, middle_y + (copies - 1) * RREF_PITCH)
        via(1, net, head_x, middle_y)
        if net == "vss" and y > RES_Y:  # up to the tie row
            metal("Metal2", net, head_x - COLUMN / 2, middle_y, head_x + COLUMN / 2, TIE_Y + 0.5)
            via(1, net, head_x, TIE_Y + 0.5)
        elif net == "vss":
            metal("Metal2", net, head_x - COLUMN / 2, 1.0, head_x + COLUMN / 2, middle_y)
            via(1, net, head_x, 1.0)
        else:
            riser("n", net, head_x, middle_y)


# The rs head sits on the rs riser of the tenth gm finger, so that their Via2 cuts coincide. A
# cut beside it, 0.07 um off, merged with it into one oversized cut (V2.a).
resistor(1.0, 20.8, 22.97, ["rs", "vss"], copies=4)  # xrref1 to xrref4
resistor(0.5, 8.0, 46.0, ["gate_bias", "d2r"], kind="rhigh")  # xrsh
resistor(0.5, 12.0, 62.0, ["nv", "npv"], kind="rhigh")  # xrv
resistor(0.5, 69.0, 94.5, ["ncs", "vss"], y=28.6)  # xrrc, its vss head on the tie row

# SHUNT CAPACITOR
# Its bottom plate (gate_bias) and top plate (d2r) drop onto their own trunks through via stacks.
CAP_X, CAP_Y = WIDTH - 20.9, 20.5
cap = pcell("cmim", PREFIX, w="10u", l="10u")
place(top, cap, CAP_X, CAP_Y)
cap_mid = CAP_Y + 5.0
bottom_stack = pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
top_stack = pcell("via_stack", PREFIX, b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                  vt1_columns=1, vt1_rows=1)
place(top, bottom_stack, TRUNKS["gate_bias"], cap_mid)
box(top, "Metal5", TRUNKS["gate_bias"], cap_mid - 0.35, CAP_X - 0.5, cap_mid + 0.35)
trunk_y["gate_bias"].append(cap_mid)
place(top, top_stack, TRUNKS["d2r"], cap_mid)
box(top, "TopMetal1", CAP_X + 9.9, cap_mid - 0.82, TRUNKS["d2r"] + 0.82, cap_mid + 0.82)
trunk_y["d2r"].append(cap_mid)

# SUBSTRATE TIES BELOW THE NWELL, joined to vss at the right edge
for index in range(int((WIDTH - 5.0) / 4.0) + 1):
    place(top, tap_p, 2.5 + 4.0 * index, TIE_Y)
box(top, "Metal1", 2.0, TIE_Y, WIDTH - 0.5, TIE_Y + 1.0)
box(top, "Metal1", WIDTH - 1.5, 2.0, WIDTH - 0.5, TIE_Y + 1.0)

# PMOS MIRROR
# Two rows of 7 um / 1.25 um fingers in one orientation, sources on vdd below, every drain strip
# (two fingers) lifted to its own net. xmpa (nb), xmpb (nref) and xmp4 (vbn) sit among the xmp3 and
# xmp5 strips (d2r), alternating every third strip around each row's middle, with nb and nref
# swapped between the rows so that both share one centroid. xmpc's strip (vcn) is the 31st of row
# two. Both rows have 65 fingers, so each ends in a single d2r finger.
ROWS_P = [
    (35.73, 65, {4: "nb", 7: "nref", 10: "nb", 13: "nref", 16: "vbn", 19: "nref", 22: "nb", 25: "nref",
                 28: "nb"}, "p1"),
    (50.43, 65, {5: "nref", 8: "nb", 11: "nref", 14: "nb", 17: "vbn", 20: "nb", 23: "nref", 26: "nb",
                 29: "nref", 31: "vcn"}, "p2"),
]
MIRROR_X = 2.5
NWELL_Y = 33.0
box(top, "NWell", 0.0, NWELL_Y, WIDTH - 3.0, HEIGHT - 2.5)
box(top, "Metal1", 0.5, ROWS_P[0][0] - 0.73, 1.5, HEIGHT - 2.0)
drains = {}
for row_y, fingers, special, channel in ROWS_P:
    mirror = device("pmos", PREFIX, 7.0, 1.25, fingers)
    place(top, mirror.cell, MIRROR_X, row_y)
    bar = (0.5, row_y - 0.73, WIDTH - 7.0, row_y - 0.43)
    box(top, "Metal1", *bar)
    for index in range(int((mirror.width - 1.0) / 4.5) + 1):
        tap_x = MIRROR_X + 0.5 + 4.5 * index
        place(top, tap_n, tap_x, bar[1] - 1.3)
        box(top, "Metal1", tap_x + 0.08, bar[1] - 0.4, tap_x + 0.92, bar[1])
    number = 0
    for index, (x0, x1) in enumerate(mirror.strips):
        if index % 2 == 0:
            box(top, "Metal1", MIRROR_X + x0, bar[3], MIRROR_X + x1, row_y)
            continue
        number += 1
        net = special.get(number, "d2r")
        drains[net] = drains.get(net, 0) + (1 if index == len(mirror.strips) - 1 else 2)
        middle = wide_strip(net, MIRROR_X + x0, MIRROR_X + x1, row_y, row_y + 7.0)
        riser(channel, net, middle, row_y + 7.0)
    g0, g1, g2, g3 = mirror.gate
    for index in range(4, fingers, 12):
        x0, x1 = mirror.strips[index]
        tap_x = MIRROR_X + (x0 + x1) / 2
        via(1, "nb", tap_x, row_y + (g1 + g3) / 2)
        riser(channel, "nb", tap_x, row_y + (g1 + g3) / 2)
    mirror_end = MIRROR_X + mirror.width

    # small PMOS beside the mirror, on the same source bar
    extra = ([("pmos", 0.5, 8.0, 1, ["vdd", "sense"], "pd")] if channel == "p1" else  # xmpsu
             [("pmos", 2.0, 0.13, 2, ["vdd", "vcas", "vdd"], "pd"),  # xmpcas
              ("pmos", 1.0, 0.13, 1, ["vdd", "pdb"], "pd"),  # xmppdi
              ("pmos", 1.0, 0.13, 1, ["vdd", "nb"], "pdb")])  # xmppd_nb
    x = mirror_end + 1.5
    for spec in extra:
        x = single(spec, x, row_y, "vdd", bar[3], channel)
if drains != {"d2r": 92, "nb": 16, "nref": 16, "vbn": 4, "vcn": 2}:
    raise RuntimeError(f"mirror drains {drains}")

# TRACKS AND TRUNKS
for (channel, net), xs in track_x.items():
    if not xs:
        continue
    y = track_y[(channel, net)]
    if net in TRUNKS:
        via(3, net, TRUNKS[net], y)
        xs = xs + [TRUNKS[net]]
        trunk_y[net].append(y)
    if (channel, net) == ("n", "vbn"):
        xs = xs + [WIDTH]
    metal("Metal3", net, min(xs) - PAD / 2, y - TRACK / 2, min(max(xs) + PAD / 2, WIDTH), y + TRACK / 2)
for net, ys in trunk_y.items():
    x = TRUNKS[net]
    if net in ("gate_bias", "vcas"):
        ys = ys + [0.0]
    if net == "pd":
        ys = ys + [HEIGHT - 0.6]
    metal("Metal4", net, x - TRUNK / 2, min(ys) - (0 if min(ys) == 0.0 else PAD / 2), x + TRUNK / 2,
          max(ys) + PAD / 2)

# PORTS
port(top, "Metal4", "gate_bias", TRUNKS["gate_bias"] - TRUNK / 2, 0.0, TRUNKS["gate_bias"] + TRUNK / 2, 1.0)
port(top, "Metal4", "vcas", TRUNKS["vcas"] - TRUNK / 2, 0.0, TRUNKS["vcas"] + TRUNK / 2, 1.0)
vbn_y = track_y[("n", "vbn")]
port(top, "Metal3", "vbn", WIDTH - 1.0, vbn_y - TRACK / 2, WIDTH, vbn_y + TRACK / 2)
pd_x = TRUNKS["pd"]
via(3, "pd", pd_x, HEIGHT - 0.6)
via(2, "pd", pd_x, HEIGHT - 0.6)
box(top, "Metal3", pd_x - 0.2, HEIGHT - 0.8, pd_x + 0.2, HEIGHT - 0.4)
port(top, "Metal2", "pd", pd_x - 0.3, HEIGHT - 1.0, pd_x + 0.3, HEIGHT)

router.check_spacing()
(left, bottom), (right, upper) = top.bounding_box()
if left < 0.0 or bottom < 0.0 or right > WIDTH or upper > HEIGHT:
    raise RuntimeError(f"drawn outside the footprint: {left, bottom, right, upper}")
write(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout/lna_bias.gds")
