import math
from dataclasses import dataclass

import gdstk

from layout.kit import box, pcell, shapes

# RULES USED BELOW, um
CONT = 0.16
CONT_SPACE = 0.18
VIA1 = 0.19
VIA1_SPACE = 0.22
ENDCAP = 0.05  # metal endcap over a cut
POLY_ENDCAP = 0.18  # GatPoly past Activ
POLY_ENCLOSURE = 0.07  # GatPoly around Cont
GATE_BAR = 0.34  # GatPoly bar with one row of contacts
STRAP = 0.30  # Metal1 and Metal2 straps: wide enough for a via with room, under the wide-metal rules


@dataclass
class Row:
    """A drawn finger row and where its terminals can be reached, in the row's own um."""

    cell: gdstk.Cell
    width: float
    height: float
    gate: tuple  # Metal1 bar over the gate contacts
    source: tuple  # Metal1 bar below the row
    drain: tuple  # Metal2 bar above the gate bar
    fingers: int


def cut_count(length, size, space, margin):
    return max(1, int(math.floor((length - 2 * margin - size) / (size + space))) + 1)


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """A centred column or row of square cuts filling a box less its margin."""
    columns = cut_count(x1 - x0, size, space, margin)
    rows = cut_count(y1 - y0, size, space, margin)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = (x0 + x1 - span_x) / 2
    bottom = (y0 + y1 - span_y) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def _fingers_cell(kind, prefix, finger_width, length, fingers, name):
    """The PCell of a finger row in a cell of its own, with the (x0, x1) of every diffusion strip."""
    base = pcell(kind, prefix, w=f"{finger_width * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(base))

    strips = [s for s in shapes(base, "Metal1") if s[1] <= 0.0 and s[3] >= finger_width - 1e-6]
    strips = sorted({(round(s[0], 3), round(s[2], 3)) for s in strips})
    if len(strips) != fingers + 1:
        raise RuntimeError(f"{kind} PCell gave {len(strips)} diffusion strips for {fingers} fingers")
    return base, cell, strips


def gated_fingers(kind, prefix, finger_width, length, fingers, name):
    """Fingers of one PCell in a cell of their own, with a GatPoly gate bar on top and a Metal1
    strap over its contacts. Returns the cell, the (x0, x1) of every diffusion strip's Metal1
    and the gate strap."""
    base, cell, strips = _fingers_cell(kind, prefix, finger_width, length, fingers, name)
    poly = sorted(s for s in shapes(base, "GatPoly"))
    top = finger_width + POLY_ENDCAP

    # GATE BAR
    middles = sorted({round((x0 + x1) / 2, 4) for x0, _, x1, _ in poly})
    reach = CONT / 2 + POLY_ENCLOSURE
    box(cell, "GatPoly", middles[0] - reach, top - 0.01, middles[-1] + reach, top + GATE_BAR)
    contact_y = top + GATE_BAR / 2 - CONT / 2
    for middle in middles:
        box(cell, "Cont", middle - CONT / 2, contact_y, middle + CONT / 2, contact_y + CONT)
    reach = CONT / 2 + ENDCAP
    gate = (middles[0] - reach, contact_y - ENDCAP, middles[-1] + reach, contact_y + CONT + ENDCAP)
    box(cell, "Metal1", *gate)
    return cell, strips, gate


def finger_row(kind, prefix, finger_width, length, fingers):
    """A MOS row of equal fingers with its gate bar on top, sources joined on Metal1 below and
    drains joined on Metal2 above.

    Even diffusion strips (counted from the left) are sources and odd ones drains, so an even
    finger count puts sources at both ends."""
    name = f"{prefix}_row_{kind}_{fingers}x{finger_width:.3f}"
    cell, strips, gate = gated_fingers(kind, prefix, finger_width, length, fingers, name)

    # SOURCES ON METAL1 BELOW
    source = (strips[0][0], -POLY_ENDCAP - 0.25 - STRAP, strips[-1][1], -POLY_ENDCAP - 0.25)
    box(cell, "Metal1", *source)
    for x0, x1 in strips[0::2]:
        box(cell, "Metal1", x0, source[1], x1, 0.0)

    # DRAINS ON METAL2 ABOVE
    drain_bottom = gate[3] + 0.25
    drains = strips[1::2]
    drain = (drains[0][0] - 0.07, drain_bottom, drains[-1][1] + 0.07, drain_bottom + STRAP)
    box(cell, "Metal2", *drain)
    for x0, x1 in drains:
        middle = (x0 + x1) / 2
        half = STRAP / 2 - 0.005
        box(cell, "Metal1", middle - half, 0.0, middle + half, finger_width)
        box(cell, "Metal2", middle - half, 0.0, middle + half, drain[3])
        cuts(cell, "Via1", middle - half, 0.0, middle + half, finger_width, VIA1, VIA1_SPACE, ENDCAP)

    (x0, y0), (x1, y1) = cell.bounding_box()
    return Row(cell, x1 - x0, y1 - y0, gate, source, drain, fingers)


@dataclass
class Device:
    """A MOS device with its gate bar on top and every diffusion strip left open on Metal1."""

    cell: gdstk.Cell
    width: float
    finger_width: float
    gate: tuple  # Metal1 strap over the gate contacts
    strips: list  # (x0, x1) of each strip's Metal1, from y = 0 to the finger width


_devices = {}


def device(kind, prefix, finger_width, length, fingers):
    """Fingers of one PCell with a common gate bar. The strips carry no straps, so a row of
    fingers can give each strip its own net (mirror outputs) and a single finger can be wired
    on Metal1."""
    key = (kind, prefix, finger_width, length, fingers)
    if key in _devices:
        return _devices[key]
    name = f"{prefix}_dev_{kind}_{fingers}x{finger_width:.3f}x{length:.3f}"
    cell, strips, gate = gated_fingers(kind, prefix, finger_width, length, fingers, name)

    (x0, _), (x1, _) = cell.bounding_box()
    made = Device(cell, x1 - x0, finger_width, gate, strips)
    _devices[key] = made
    return made


def split_gates(kind, prefix, finger_width, length, runs):
    """Fingers of one PCell in shared diffusion with a gate bar and Metal1 strap of their own over
    each run of fingers, runs giving the finger count of each run from the left. Returns the
    Device with gate set to the list of straps, one a run."""
    key = (kind, prefix, finger_width, length, tuple(runs))
    if key in _devices:
        return _devices[key]
    fingers = sum(runs)
    name = f"{prefix}_split_{kind}_{fingers}x{finger_width:.3f}x{length:.3f}_{len(runs)}"
    base, cell, strips = _fingers_cell(kind, prefix, finger_width, length, fingers, name)
    middles = sorted({round((x0 + x1) / 2, 4) for x0, _, x1, _ in shapes(base, "GatPoly")})
    top = finger_width + POLY_ENDCAP
    contact_y = top + GATE_BAR / 2 - CONT / 2

    straps = []
    first = 0
    for run in runs:
        left, right = middles[first], middles[first + run - 1]
        reach = CONT / 2 + POLY_ENCLOSURE
        box(cell, "GatPoly", left - reach, top - 0.01, right + reach, top + GATE_BAR)
        for middle in middles[first:first + run]:
            box(cell, "Cont", middle - CONT / 2, contact_y, middle + CONT / 2, contact_y + CONT)
        reach = CONT / 2 + ENDCAP
        strap = (left - reach, contact_y - ENDCAP, right + reach, contact_y + CONT + ENDCAP)
        box(cell, "Metal1", *strap)
        straps.append(strap)
        first += run

    (x0, _), (x1, _) = cell.bounding_box()
    made = Device(cell, x1 - x0, finger_width, straps, strips)
    _devices[key] = made
    return made
