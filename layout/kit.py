"""The kit's device cells for the layout scripts, made by its PCells in KLayout and handed to gdstk."""

import os
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]
GDS_FOLDER = ROOT / "build/gds"

# GDS layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL3 = (30, 0)
VIA2 = (29, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)
METAL4 = (50, 0)
VIA3 = (49, 0)
METAL5 = (67, 0)
VIA4 = (66, 0)
EXTBLOCK = (111, 0)
TOPMETAL1 = (126, 0)
TOPVIA1 = (125, 0)

# pin text of each metal
TEXT = {
    METAL1: (8, 25),
    METAL2: (10, 25),
    METAL3: (30, 25),
    METAL4: (50, 25),
    METAL5: (67, 25),
    TOPMETAL1: (126, 25),
}

_layout = pya.Layout()
_cache = {}


def device(name, **params):
    """One kit PCell (nmosHV, pmosHV, rppd, rhigh, cmim, ptap1, ntap1, via_stack, ...) as a gdstk cell.
    Values are given as the PCell takes them, for example w="2u", ng=2. Equal calls share one cell."""
    key = (name, tuple(sorted(params.items())))
    if key in _cache:
        return _cache[key]
    cell = _layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise ValueError(f"the kit has no PCell {name}")
    flat = _layout.create_cell(f"{name}_{len(_cache)}")
    flat.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    flat.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cell.gds"
        options = pya.SaveLayoutOptions()
        options.add_cell(flat.cell_index())
        _layout.write(str(path), options)
        library = gdstk.read_gds(str(path))
    (result,) = [c for c in library.cells if c.name == flat.name]
    _cache[key] = result
    return result


def via_stack(bottom, top, columns=1, rows=1):
    """Vias from metal bottom to metal top ("Metal1" to "TopMetal1") as a gdstk cell centred on the origin."""
    return device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)


def extent(cell, layer):
    """Bounding box (x0, y0, x1, y1) of a cell's shapes on one layer, or None."""
    boxes = [p.bounding_box() for p in cell.get_polygons() if (p.layer, p.datatype) == layer]
    if not boxes:
        return None
    return (
        min(b[0][0] for b in boxes),
        min(b[0][1] for b in boxes),
        max(b[1][0] for b in boxes),
        max(b[1][1] for b in boxes),
    )


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: the metal shape and its text on the metal's text layer, in the top cell."""
    rect(cell, layer, x0, y0, x1, y1)
    text = TEXT[layer]
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=text[0], texttype=text[1]))


def write(top):
    """Flattens the top cell and writes build/gds/NAME.gds."""
    top.flatten()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    GDS_FOLDER.mkdir(parents=True, exist_ok=True)
    path = GDS_FOLDER / f"{top.name}.gds"
    library.write_gds(str(path))
    return path
