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


def via(cell, bottom, top, x, y, columns=1, rows=1):
    """The kit's via stack from metal `bottom` to `top`, centred at (x, y)."""
    stack = device("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(cell, stack, x, y)


def _boxes(cell, layer):
    l, d = LAYER[layer]
    found = {tuple(map(tuple, p.bounding_box())) for p in cell.polygons if (p.layer, p.datatype) == (l, d)}
    return sorted(found)


def mos(cell, kind, x, y, mirror=False, **params):
    """A MOS PCell with its Activ's lower left corner at (x, y), or its lower right if `mirror`.

    Every finger's poly is tied by a bar below the device, with one contact under a Metal1-Metal2
    via; every source and drain strip gets a Metal1-Metal2 via near its top. Returns the strips'
    x, their vias' y, the gate via's (x, y) and the device's box, all in `cell`'s coordinates.
    """
    dev = device(kind, **params)
    sign = -1 if mirror else 1
    place(cell, dev, x, y, rotation=180 if mirror else 0, x_reflection=mirror)
    ax = lambda u: x + sign * u  # noqa: E731

    strips = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in _boxes(dev, "Metal1")})
    top = max(b[1][1] for b in _boxes(dev, "Activ"))
    polys = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in _boxes(dev, "GatPoly")})

    # gate bar and contact
    left, right = polys[0][0], polys[-1][1]
    middle = round((left + right) / 2, 3)
    foot = min(b[0][1] for b in _boxes(dev, "GatPoly"))  # -0.18, or -0.155 on dog-bone fingers
    rect(cell, "GatPoly", ax(min(left, middle - 0.15)), y - 0.5, ax(max(right, middle + 0.15)), y + foot)
    rect(cell, "Cont", ax(middle - 0.08), y - 0.43, ax(middle + 0.08), y - 0.27)
    rect(cell, "Metal1", ax(middle - 0.18), y - 0.48, ax(middle + 0.18), y - 0.22)  # M1.d area
    via(cell, "Metal1", "Metal2", ax(middle), y - 0.35)

    centres = [ax((a + b) / 2) for a, b in strips]
    bottom = min(b[0][1] for b in _boxes(dev, "Metal1"))
    for c in centres:
        via(cell, "Metal1", "Metal2", c, y + top - 0.15)
        if top - bottom < 0.56:  # short strips miss M1.d
            rect(cell, "Metal1", c - 0.145, y + bottom, c + 0.145, y + bottom + 0.33)
    width = max(b[1][0] for b in _boxes(dev, "Activ"))
    box = (min(ax(0), ax(width)), y, max(ax(0), ax(width)), y + top)
    return {"strips": centres, "via_y": y + top - 0.15, "gate": (ax(middle), y - 0.35), "box": box}


def tap(cell, kind, x, y, mirror=False):
    """A 1 um square ptap1 or ntap1 with its lower left (lower right if `mirror`) at (x, y) and a
    Metal1-Metal2 via near its top. Returns the same record as mos(), without a gate."""
    dev = device(kind, w="1u", l="1u")
    sign = -1 if mirror else 1
    place(cell, dev, x, y, rotation=180 if mirror else 0, x_reflection=mirror)
    centre = x + sign * 0.5
    via(cell, "Metal1", "Metal2", centre, y + 0.75)
    return {"strips": [centre], "via_y": y + 0.75, "gate": None, "box": (min(x, x + sign), y, max(x, x + sign), y + 1)}


def drops(cell, points, level, width=0.2):
    """Metal2 from each device via in `points` ({key: [(x, y)]}) to its track at `level[key]`."""
    for key, spots in points.items():
        for x, y in spots:
            rect(cell, "Metal2", x - width / 2, y, x + width / 2, level[key])
            via(cell, "Metal2", "Metal3", x, level[key])


def trunk(cell, x, ys, reach=(), width=0.2):
    """A Metal4 column at x joining the tracks at heights `ys`, running on to the heights in `reach`."""
    span = list(ys) + list(reach)
    rect(cell, "Metal4", x - width / 2, min(span) - 0.1, x + width / 2, max(span) + 0.1)
    for y in ys:
        via(cell, "Metal3", "Metal4", x, y)


def tracks(cell, points, level, shared, ends=None, width=0.2):
    """Metal3 tracks, one for each key of `points`, from its first point to its last.

    A track is at least 0.8 um long (M3.d). `ends` moves a track's ends ({key: (x0, x1)}, None
    keeps one); keys in one list of `shared` sit at one height and must not come closer than 0.21 um.
    Returns the spans.
    """
    spans = {}
    for key, spots in points.items():
        xs = [x for x, _ in spots]
        middle = round((min(xs) + max(xs)) / 2 / 0.005) * 0.005
        spans[key] = [min(min(xs) - 0.145, middle - 0.4), max(max(xs) + 0.145, middle + 0.4)]
    for key, (x0, x1) in (ends or {}).items():
        spans[key] = [spans[key][0] if x0 is None else x0, spans[key][1] if x1 is None else x1]
    for keys in shared:
        taken = sorted(spans[key] for key in keys if key in spans)
        for (_, a1), (b0, _) in zip(taken, taken[1:]):
            if b0 - a1 < 0.21:
                raise RuntimeError(f"tracks {keys} overlap")
    for key, (x0, x1) in spans.items():
        rect(cell, "Metal3", x0, level[key] - width / 2, x1, level[key] + width / 2)
    return spans
