import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from lna.layers import LAYERS

# LAYERS THE KIT'S DECK READS BESIDE THE DRAWN ONES
MARKERS = {
    "nSD_block": (7, 21),
    "PWell_block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
}

LATCHUP_LIMIT = 20.0  # um, LU.b
WINDOW = 1.0  # um above the required space in which a margin is still reported
CIRCLE_POINTS = 256  # the inscribed polygon is at most 1.5 nm short at 20 um

# WIDE-METAL SPACING (rule, layer, space, width above, run above), all in um
SPACING = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class Unreadable(Exception):
    pass


@dataclass
class Result:
    rule: str
    layer: str
    value: float  # worst distance (LU.b) or worst margin (spacing), in um
    note: str = ""
    place: tuple = None  # (x, y) in um of the worst
    violations: list = field(default_factory=list)  # (x, y, text), x and y in um


# INPUT

def load(path):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise Unreadable(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot be read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, exactly one is needed")
    top = tops[0]
    if top.is_empty() or top.bbox().empty():
        raise Unreadable(f"{path}: top cell {top.name} has no shapes")
    return layout, top


def shapes(layout, top, name):
    """The layer's shapes through the whole hierarchy, flat and merged."""
    number, datatype = LAYERS[name] if name in LAYERS else MARKERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def center(box, dbu):
    return round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)


# LU.b

def circle(radius):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)


def uncovered(area, ties, gaps, radius):
    """The part of area farther than radius (dbu) from every tie, given each tie's gap to the area's box."""
    if radius == 0:
        return area - ties
    near = db.Region([tie for tie, gap in zip(ties, gaps) if gap <= radius])
    return area - near.minkowski_sum(circle(radius))


def farthest(area, ties, gaps, low, high):
    """Bisect the largest distance from area to ties between low (some part beyond) and high
    (every part within), to 1 dbu, and return it with the place of the farthest part."""
    rest = uncovered(area, ties, gaps, low)
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(area, ties, gaps, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left

    # several parts can be equally far, so the lowest then leftmost is taken
    places = sorted((box.center().y, box.center().x) for box in (p.bbox() for p in rest.each()))
    return high, places[0][::-1]


def bounds(box, tie_boxes, anchors):
    """Lower and upper bound (dbu) of the distance from the farthest point of box to the ties,
    and the gap from box to every tie."""
    corners = np.array([[box.left, box.bottom], [box.left, box.top], [box.right, box.bottom], [box.right, box.top]])
    reach = np.hypot(*(corners[:, None, :] - anchors[None, :, :]).transpose(2, 0, 1)).max(axis=0)
    gap_x = np.maximum(0, np.maximum(tie_boxes[:, 0] - box.right, box.left - tie_boxes[:, 2]))
    gap_y = np.maximum(0, np.maximum(tie_boxes[:, 1] - box.top, box.bottom - tie_boxes[:, 3]))
    gaps = np.hypot(gap_x, gap_y)

    # the inscribed circle polygon reaches only cos(pi / points) of its radius
    high = math.ceil(reach.min() / math.cos(math.pi / CIRCLE_POINTS)) + 2
    return max(0, math.floor(gaps.min()) - 1), high, gaps


def latchup(layout, top):
    dbu = layout.dbu

    # kit derivations of nact_fet and ptap (the deck's common derivations)
    digisub = shapes(layout, top, "DigiSub")
    pwell_out = (shapes(layout, top, "NWell") + shapes(layout, top, "PWell_block")
                 + (digisub - digisub.sized(-max(1, round(0.001 / dbu))))).merged()
    activ = shapes(layout, top, "Activ")
    psd = shapes(layout, top, "pSD")
    nplus = (activ - (psd + shapes(layout, top, "nSD_block"))) - pwell_out
    ties = (activ & psd) - pwell_out

    if nplus.is_empty():
        return Result("LU.b", "Activ", 0.0, "no N+ area")
    areas = list(nplus.each())
    if ties.is_empty():
        places = sorted(center(area.bbox(), dbu)[::-1] for area in areas)
        return Result("LU.b", "Activ", math.inf, "no substrate tie in the cell",
                      violations=[(x, y, "N+ area with no substrate tie in the cell") for y, x in places])

    # areas in falling order of their upper bound, so that most passing ones need no bisection
    tie_list = list(ties.each())
    tie_boxes = np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top] for p in tie_list])
    anchors = np.array([[point.x, point.y] for point in (next(p.each_point_hull()) for p in tie_list)])
    limit = round(LATCHUP_LIMIT / dbu)
    candidates = sorted(((*bounds(area.bbox(), tie_boxes, anchors), area) for area in areas),
                        key=lambda c: (-c[1], c[3].bbox().center().y, c[3].bbox().center().x))
    measured = []
    for low, high, gaps, area in candidates:
        area = db.Region(area)

        # an area that passes and lies short of the worst so far by more than 1 dbu is skipped, so
        # that areas equally far are all measured and the place decides between them
        if measured:
            floor = min(max(m[0] for m in measured) - 1, limit)
            if high <= floor or uncovered(area, tie_list, gaps, floor).is_empty():
                continue
            low = max(low, floor)
        distance, (x, y) = farthest(area, tie_list, gaps, low, high)
        measured.append((distance, round(x * dbu, 3), round(y * dbu, 3)))

    measured.sort(key=lambda m: (-m[0], m[2], m[1]))
    worst = measured[0]
    violations = [(x, y, f"N+ {distance * dbu:.2f} um from the nearest substrate tie")
                  for distance, x, y in measured if distance > limit]
    return Result("LU.b", "Activ", worst[0] * dbu, place=worst[1:], violations=violations)


# WIDE-METAL SPACING

def on_wide(edge, wide):
    """Longest run of edge that lies on the boundary of the wide part."""
    parts = db.Edges([edge]).inside_part(wide)
    return max((part.length() for part in parts.each()), default=0)


def spacing(layout, top):
    dbu = layout.dbu
    results = []
    for rule, layer, space, width, run in SPACING:
        metal = shapes(layout, top, layer)
        body = metal - shapes(layout, top, "IND") if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = body.sized(-half).sized(half)

        # the grown wide part holds the metal edges that bound it, so inside_part finds them
        grown = wide.sized(1)
        required = round(space / dbu)
        runs = round(run / dbu) + 1
        pairs = []
        if not wide.is_empty():
            checked = metal.space_check(required + round(WINDOW / dbu), False, db.Metrics.Projection,
                                        None, runs, None)
            for pair in checked.each():
                if max(on_wide(pair.first, grown), on_wide(pair.second, grown)) >= runs:
                    pairs.append((pair.distance() - required, *center(pair.bbox(), dbu), pair.distance()))
        pairs = sorted(set(pairs), key=lambda p: (p[0], p[2], p[1]))
        label = f"(space {space:g} um, width > {width:g} um, run > {run:g} um)"
        if not pairs:
            results.append(Result(rule, layer, math.inf, label))
            continue
        violations = [(x, y, f"space {distance * dbu:.3f} um") for margin, x, y, distance in pairs if margin < 0]
        results.append(Result(rule, layer, pairs[0][0] * dbu, label, pairs[0][1:3], violations))
    return results


# REPORT

def check(path):
    layout, top = load(path)
    return top.name, [latchup(layout, top), *spacing(layout, top)]


def report(block, result):
    if result.rule == "LU.b" and result.note == "no N+ area":
        head = result.note
    elif result.rule == "LU.b":
        head = f"worst {result.value:.2f} um (limit {LATCHUP_LIMIT:g}) {result.note}"
    elif math.isinf(result.value):
        head = f"{result.layer} no wide pair within {WINDOW:g} um of the limit {result.note}"
    else:
        head = f"{result.layer} worst margin {result.value:+.3f} um {result.note}"
    if result.place:
        head += f" at ({result.place[0]:.3f}, {result.place[1]:.3f}) um"
    verdict = "FAIL" if result.violations else "ok"
    lines = [" ".join(f"{block} {result.rule} {head} {verdict}".split())]
    for x, y, text in result.violations:
        lines.append(f"{block} {result.rule} violation {result.layer} at ({x:.3f}, {y:.3f}) um: {text}")
    return lines


def main(arguments):
    if not arguments:
        print("usage: python3 -m lna.rules GDS [GDS ...]", file=sys.stderr)
        return 2
    checks = violations = failed = 0
    for path in arguments:
        try:
            block, results = check(path)
        except Unreadable as error:
            print(f"not checked: {error}")
            failed += 1
            continue
        except Exception as error:
            # a crash in a check counts as a file not checked, never as a violation or a pass
            print(f"not checked: {path}: {type(error).__name__}: {error}")
            failed += 1
            continue
        for result in results:
            print("\n".join(report(block, result)))
            checks += 1
            violations += len(result.violations)
    verdict = "not run" if failed else ("FAIL" if violations else "pass")
    print(f"summary: {len(arguments)} files, {checks} checks, {violations} violations, "
          f"{failed} files not checked: {verdict}")
    return 2 if failed else (1 if violations else 0)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
