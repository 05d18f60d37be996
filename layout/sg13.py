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


# WIRING
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}
# half sizes of a cut, and of the landing pads in x and y; horizontal metals (Metal2, Metal4) get pads
# long in x and vertical ones (Metal3, Metal5) long in y, each of at least the 0.144 um2 minimum area
CUT_HALF = {"Via1": 0.095, "Via2": 0.095, "Via3": 0.095, "Via4": 0.095, "TopVia1": 0.21}
PAD_HALF = {"Metal1": (0.15, 0.15), "Metal2": (0.25, 0.15), "Metal3": (0.15, 0.25), "Metal4": (0.25, 0.15),
            "Metal5": (0.15, 0.25), "TopMetal1": (0.82, 0.82)}


def via(cell, x, y, bottom, top):
    """A stack of single cuts from `bottom` up to `top` centred at (x, y), with a pad on every metal."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT[lower]
        h = CUT_HALF[cut]
        rect(cell, cut, x - h, y - h, x + h, y + h)
    for metal in levels:
        hx, hy = PAD_HALF[metal]
        if metal == "Metal5" and "TopMetal1" in levels:
            hx = hy = 0.31  # TopVia1 needs 0.1 um of Metal5 around it
        rect(cell, metal, x - hx, y - hy, x + hx, y + hy)


def hline(cell, metal, x0, x1, y, width=0.3):
    """A horizontal wire of `width` centred on y."""
    rect(cell, metal, x0, y - width / 2, x1, y + width / 2)


def vline(cell, metal, x, y0, y1, width=0.3):
    """A vertical wire of `width` centred on x."""
    rect(cell, metal, x - width / 2, y0, x + width / 2, y1)


def _um(value):
    return f"{round(value, 3)}u"


class Mos:
    """A MOS PCell placed at (x, y), with its source/drain strips and gate fingers in the parent's coordinates.

    strips[i] is the centre x of the i-th Metal1 strip from the left, fingers[j] the (x0, x1) of the j-th gate;
    the active area spans y0 to y1 and the poly 0.18 um beyond.
    """

    def __init__(self, cell, kind, x, y, w, l, ng=1):
        self.cell = cell
        dev = device(kind, w=_um(w), l=_um(l), ng=ng)
        place(cell, dev, x, y)
        boxes = {}
        for p in dev.polygons:
            (bx0, by0), (bx1, by1) = p.bounding_box()
            boxes.setdefault((p.layer, p.datatype), set()).add((round(bx0, 3), round(by0, 3), round(bx1, 3), round(by1, 3)))
        active = max(boxes[LAYER["Activ"]], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.x0, self.y0, self.x1, self.y1 = x + active[0], y + active[1], x + active[2], y + active[3]
        self.strips = sorted({round(x + (b[0] + b[2]) / 2, 3) for b in boxes[LAYER["Metal1"]]})
        self.fingers = sorted({(round(x + b[0], 3), round(x + b[2], 3)) for b in boxes[LAYER["GatPoly"]]})

    def gate(self, first, last=None, side="bottom"):
        """Poly bar joining fingers first..last beyond the active area, a contact on each finger and a
        Metal1 bar over it; returns the Metal1 bar as (x0, y0, x1, y1)."""
        last = first if last is None else last
        fx0, fx1 = self.fingers[first][0], self.fingers[last][1]
        centre = (fx0 + fx1) / 2
        fx0, fx1 = min(fx0, centre - 0.15), max(fx1, centre + 0.15)
        if side == "bottom":
            py0, py1, my0, my1 = self.y0 - 0.6, self.y0 - 0.18, self.y0 - 0.6, self.y0 - 0.3
        else:
            py0, py1, my0, my1 = self.y1 + 0.18, self.y1 + 0.6, self.y1 + 0.3, self.y1 + 0.6
        rect(self.cell, "GatPoly", fx0, py0, fx1, py1)
        for gx0, gx1 in self.fingers[first:last + 1]:
            c = (gx0 + gx1) / 2
            rect(self.cell, "Cont", c - 0.08, my0 + 0.07, c + 0.08, my0 + 0.23)
        rect(self.cell, "Metal1", fx0, my0, fx1, my1)
        return fx0, my0, fx1, my1

    def extend(self, strips, y):
        """Metal1 strips carried from the active area to y."""
        for i in strips:
            x = self.strips[i]
            rect(self.cell, "Metal1", x - 0.08, min(y, self.y0), x + 0.08, max(y, self.y1))

    def strap(self, strips, y, top="Metal2"):
        """A via stack from each listed strip up to `top` at height y; returns the span of their centres."""
        for i in strips:
            via(self.cell, self.strips[i], y, "Metal1", top)
        xs = [self.strips[i] for i in strips]
        return min(xs), max(xs)


# KIT VIA STACKS AND DEVICE ROWS
def via_stack(cell, bottom, top, x, y, columns=1, rows=1):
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
    via_stack(cell, "Metal1", "Metal2", ax(middle), y - 0.35)

    centres = [ax((a + b) / 2) for a, b in strips]
    bottom = min(b[0][1] for b in _boxes(dev, "Metal1"))
    for c in centres:
        via_stack(cell, "Metal1", "Metal2", c, y + top - 0.15)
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
    via_stack(cell, "Metal1", "Metal2", centre, y + 0.75)
    return {"strips": [centre], "via_y": y + 0.75, "gate": None, "box": (min(x, x + sign), y, max(x, x + sign), y + 1)}


def drops(cell, points, level, width=0.2):
    """Metal2 from each device via in `points` ({key: [(x, y)]}) to its track at `level[key]`."""
    for key, spots in points.items():
        for x, y in spots:
            rect(cell, "Metal2", x - width / 2, y, x + width / 2, level[key])
            via_stack(cell, "Metal2", "Metal3", x, level[key])


def trunk(cell, x, ys, reach=(), width=0.2):
    """A Metal4 column at x joining the tracks at heights `ys`, running on to the heights in `reach`."""
    span = list(ys) + list(reach)
    rect(cell, "Metal4", x - width / 2, min(span) - 0.1, x + width / 2, max(span) + 0.1)
    for y in ys:
        via_stack(cell, "Metal3", "Metal4", x, y)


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
