from layout.kit import box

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
