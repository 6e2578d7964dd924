import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

from lna.layers import LAYERS

PIN, TEXT = 2, 25
_PCELLS = None
_made = {}


def _library():
    global _PCELLS
    if _PCELLS is None:
        base = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path += [str(base), str(base / "pycell4klayout-api/source/python")]
        import pya

        # The kit's library writes its preprocessed modules under fixed names in the temporary
        # folder and removes them, so two layout scripts at once (make -j) race on them. Each
        # import gets a folder of its own.
        shared = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="pcells_")
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared

        _PCELLS = pya
    return _PCELLS


def pcell(name, prefix, **params):
    """One of the kit's PCells, flattened into a plain gdstk cell named PREFIX_NAME_N.

    Parameters are strings with SI suffixes as the PCell takes them ("7.24u"), except via_stack's
    column and row counts, which are integers."""
    key = (name, tuple(sorted(params.items())))
    if key in _made:
        return _made[key]
    pya = _library()
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if variant is None:
        raise ValueError(f"the kit has no PCell {name!r}")
    flat = layout.create_cell("flat")
    flat.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    flat.flatten(True)

    # TEXT (63/0) and HeatTrans (51/0) are PCell annotations with no mask meaning
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in ((63, 0), (51, 0)):
            flat.shapes(index).clear()
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcell.gds"
        flat.write(str(path))
        library = gdstk.read_gds(str(path))
    cell = next(c for c in library.cells if c.name == "flat")
    cell.name = f"{prefix}_{name}_{len(_made)}"
    for label in list(cell.labels):
        cell.remove(label)
    _made[key] = cell
    return cell


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def port(cell, metal, name, x0, y0, x1, y1):
    """A labelled port: the drawn metal, its pin box and its text."""
    number = LAYERS[metal][0]
    box(cell, metal, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=number, datatype=PIN))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=TEXT))


def place(cell, child, x, y, rotation=0.0, x_reflection=False):
    cell.add(gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection))


def extent(child):
    (x0, y0), (x1, y1) = child.bounding_box()
    return x0, y0, x1, y1


def shapes(child, layer):
    """Bounding boxes of one layer's polygons in a flat cell, in um."""
    number, datatype = LAYERS[layer]
    out = []
    for polygon in child.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            out.append((x0, y0, x1, y1))
    return sorted(out)


def write(top, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(path))
