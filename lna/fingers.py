from lna.floorplan import Z1_UM, Z2_UM
from lna.units import UNITS

# TERMINALS OF ONE FINGER
# A multi-finger device of n fingers has n + 1 diffusion strips, the two outer ones z1 long and the
# inner ones z2 long, each inner strip shared by the two fingers beside it. Each finger takes the whole
# of an outer strip and half of an inner one, in area and in perimeter, where a strip's perimeter is
# its whole outline (gate edge included, as the kit's sg13_lv wrappers count it). Finger k has its
# source on strip k for even k and on strip k + 1 for odd k, its drain on the other. The sums over the
# fingers equal the kit's own ng formulas for the same device.


def _strip(index, fingers, width_m):
    z1, z2 = Z1_UM * 1e-6, Z2_UM * 1e-6
    if index in (0, fingers):
        return width_m * z1, 2 * (width_m + z1)
    return width_m * z2 / 2, width_m + z2


def finger_terminals(finger_width_m, fingers):
    """as, ad, ps and pd in m2 and m for each finger of a device, in drawing order."""
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"finger count must be a whole number of at least 1, not {fingers}")
    if not finger_width_m > 0:
        raise ValueError(f"finger width must be positive, not {finger_width_m}")
    terminals = []
    for finger in range(int(fingers)):
        source, drain = (finger, finger + 1) if finger % 2 == 0 else (finger + 1, finger)
        source_area, source_perimeter = _strip(source, fingers, finger_width_m)
        drain_area, drain_perimeter = _strip(drain, fingers, finger_width_m)
        terminals.append({"as": source_area, "ad": drain_area, "ps": source_perimeter, "pd": drain_perimeter})
    return terminals


def unit_terminals(group, finger_width_m):
    """as, ad, ps and pd of one drawn unit of M1 or M2, the sums over its fingers."""
    fingers = UNITS[group][1]
    return {key: sum(finger[key] for finger in finger_terminals(finger_width_m, fingers))
            for key in ("as", "ad", "ps", "pd")}
