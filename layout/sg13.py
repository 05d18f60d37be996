"""Layers, kit devices and small drawing helpers for the drawn cells (IHP SG13G2).

Devices come from the kit's own PCells (KLayout's SG13_dev library), made one at a
time and read into gdstk; everything else is drawn by the cell scripts.
Units are micrometres.
"""
import os
import sys
import tempfile

import gdstk

KLAYOUT_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")

# (layer, datatype) of the drawing purpose, from the kit's layer table
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "PWell": (46, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "EXTBlock": (111, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}
# pin shapes and port texts of the metals
PIN = {m: (LAYER[m][0], 2) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}
TEXT = {m: (LAYER[m][0], 25) for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}

_made = {}


def _klayout_lib():
    for p in (KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api", "source", "python")):
        if p not in sys.path:
            sys.path.insert(0, p)
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    lib = db.Library.library_by_name("SG13_dev")
    if lib is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not load")
    return db, lib


def _fmt(v):
    return str(v).replace(".", "p").replace("-", "m")


def device(kind, **params):
    """The kit's PCell `kind` with `params` (strings as the PCell takes them), as a gdstk cell.

    Each parameter set is made once, by KLayout, and read back from a temporary GDS.
    """
    name = kind + "_" + "_".join(f"{k}{_fmt(v)}" for k, v in sorted(params.items()))
    if name in _made:
        return _made[name]
    db, lib = _klayout_lib()
    layout = db.Layout()
    layout.dbu = 0.001
    decl = lib.layout().pcell_declaration(kind)
    if decl is None:
        raise KeyError(f"no PCell {kind} in SG13_dev")
    known = {p.name for p in decl.get_parameters()}
    unknown = set(params) - known
    if unknown:
        raise KeyError(f"PCell {kind} has no parameter {sorted(unknown)}")
    pcell = layout.create_cell(kind, "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    top.flatten(True)
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "pcell.gds")
        layout.write(path)
        read = gdstk.read_gds(path)
    cell = next(c for c in read.cells if c.name == name)
    if not cell.polygons:
        raise RuntimeError(f"PCell {kind} {params} drew nothing")
    _made[name] = cell
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on a named layer, corners in any order."""
    l, d = LAYER[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=l, datatype=d))


def pin(cell, metal, name, x0, y0, x1, y1):
    """A port: the metal, its pin shape and its text at the centre, all in `cell` (the top cell)."""
    rect(cell, metal, x0, y0, x1, y1)
    l, d = PIN[metal]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=l, datatype=d))
    l, t = TEXT[metal]
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=l, texttype=t))


def place(cell, child, x, y, rotation=0.0, x_reflection=False):
    """A reference to `child` at (x, y); rotation in degrees."""
    import math
    cell.add(gdstk.Reference(child, (x, y), rotation=math.radians(rotation), x_reflection=x_reflection))


def write(lib, top, gds):
    """Write the library to `gds` with `top` as its top cell, checking that the top is unique."""
    tops = [c.name for c in lib.top_level()]
    if tops != [top.name]:
        raise RuntimeError(f"top cells {tops}, expected only {top.name}")
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    lib.write_gds(gds)


def png(gds, path, width=640):
    """A small picture of the layout with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.path.dirname(KLAYOUT_PY), "tech", "sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(path, width, height)
