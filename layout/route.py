from layout.kit import box, place
from layout.mos import ENDCAP, VIA1, VIA1_SPACE, cuts, device

# RULES USED BELOW, um
CUT = 0.19  # Via1 to Via3
PAD = 0.29  # metal around a cut
METALS = {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3"), 3: ("Metal3", "Metal4")}
CUTS = {1: "Via1", 2: "Via2", 3: "Via3"}
CHECKED = ("Metal2", "Metal3", "Metal4")


class Router:
    """Wires drawn into one cell, with the net of every Metal2 to Metal4 box kept, so that
    different nets can be held apart before the kit's deck sees the layout."""

    def __init__(self, cell, space, tolerance=0.0):
        self.cell = cell
        self.space = space
        self.tolerance = tolerance  # rounding allowed below space
        self.wires = []  # (layer, box, net)

    def metal(self, layer, net, x0, y0, x1, y1):
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        box(self.cell, layer, x0, y0, x1, y1)
        if layer in CHECKED:
            self.wires.append((layer, (x0, y0, x1, y1), net))

    def via(self, level, net, x, y):
        lower, upper = METALS[level]
        half = PAD / 2
        self.metal(lower, net, x - half, y - half, x + half, y + half)
        self.metal(upper, net, x - half, y - half, x + half, y + half)
        box(self.cell, CUTS[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def stacked(self, net, x, y, levels):
        """Vias stacked at one point, each middle metal padded to its minimum area."""
        for level in levels:
            self.via(level, net, x, y)
        for level in levels[1:]:
            self.metal(METALS[level][0], net, x - 0.19, y - 0.2, x + 0.19, y + 0.2)

    def check_spacing(self):
        """Different nets on one routing layer must keep the space apart."""
        space = self.space - self.tolerance
        failures = []
        for i, (layer, a, net_a) in enumerate(self.wires):
            for layer_b, b, net_b in self.wires[i + 1:]:
                if layer_b != layer or net_b == net_a:
                    continue
                if a[0] - space < b[2] and b[0] - space < a[2] and a[1] - space < b[3] and b[1] - space < a[3]:
                    failures.append(f"{layer}: {net_a} {a} against {net_b} {b}")
        if failures:
            raise RuntimeError("wires too close:\n" + "\n".join(failures[:20]))


class Channels:
    """Metal3 tracks in channels, one a net, that device strips and gates rise to on Metal2
    columns. Devices of one or a few fingers are placed through single()."""

    def __init__(self, router, prefix, channels, pitch, column=0.29):
        self.router = router
        self.prefix = prefix
        self.column = column
        self.track_y = {(name, net): base + index * pitch
                        for name, (base, nets) in channels.items() for index, net in enumerate(nets)}
        self.track_x = {key: [] for key in self.track_y}

    def riser(self, channel, net, x, y):
        """A Metal2 column from (x, y) to the net's track, with the cut onto the track."""
        metal, half = self.router.metal, self.column / 2
        target = self.track_y[(channel, net)]
        metal("Metal2", net, x - half, y, x + half, target + PAD / 2 if target > y else target - PAD / 2)
        if abs(target - y) < 0.3:  # Metal2 minimum area where a gate sits on its track
            metal("Metal2", net, x - half, target - 0.26, x + half, target + 0.26)
        self.router.via(2, net, x, target)
        self.track_x[(channel, net)].append(x)

    def wide_strip(self, net, x0, x1, y0, y1):
        """A strip widened to a Metal1 column with Via1 cuts along it, to be lifted to Metal2."""
        cell = self.router.cell
        middle = (x0 + x1) / 2
        half = self.column / 2 - 0.005
        # a strip under 0.33 um is lengthened downwards to the Metal1 minimum area (M1.d)
        box(cell, "Metal1", middle - half, min(y0, y1 - 0.33), middle + half, y1)
        self.router.metal("Metal2", net, middle - half, y0, middle + half, y1)
        cuts(cell, "Via1", middle - half, y0, middle + half, y1, VIA1, VIA1_SPACE, ENDCAP)
        return middle

    def single(self, spec, x, y, rail, rail_top, channel, gap=0.75):
        """A device of one or a few fingers: strips on the rail's net drop to it on Metal1, every
        other strip and the gate rise to the channel. Returns the x where the next device may
        start."""
        cell = self.router.cell
        kind, finger_width, length, fingers, nets, gate_net = spec
        made = device(kind, self.prefix, finger_width, length, fingers)
        place(cell, made.cell, x, y)
        if gate_net == "tie":
            x0, x1 = made.strips[0][0], made.strips[-1][1]
            box(cell, "Metal1", x + x0, rail_top, x + x1, y + made.gate[3])
            return x + made.width + 0.6
        for (x0, x1), net in zip(made.strips, nets):
            if net == rail:
                box(cell, "Metal1", x + x0, rail_top, x + x1, y)
            else:
                middle = self.wide_strip(net, x + x0, x + x1, y, y + finger_width)
                self.riser(channel, net, middle, y + finger_width)
        gate_x = x + (made.strips[-1][0] + made.strips[-1][1]) / 2 + 0.6
        g0, g1, g2, g3 = made.gate
        middle_y = y + (g1 + g3) / 2
        box(cell, "Metal1", x + g0, y + g1, gate_x + PAD / 2, y + g3)
        self.router.via(1, gate_net, gate_x, middle_y)
        self.riser(channel, gate_net, gate_x, middle_y)
        return gate_x + gap
