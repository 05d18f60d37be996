import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import device, pin, place, png, rect, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                        "sg13g2_stdcell.gds")

# CAPACITOR ARRAY
UNIT = 9.08            # unit side, 125 fF
PITCH = 11.0           # keeps Metal5 plates 0.72 apart (M5.f) and top plates 2.18 apart (TM1.b)
BUS = 1.64             # summing-node buses and the grounded TopMetal1 between them, at TM1.a and TM1.b
BUS_CLEAR = 1.55       # bus to the nearest MIM edge, so 1.68 to a dummy's top plate (TM1.b)
SUM_GAP = 2 * BUS_CLEAR + 5 * BUS   # MIM to MIM across the summing-node channel
SHIELD_CLEAR = 1.25    # Metal5 shield to the MIM edges, 0.65 to the plates
WIRE = 0.4             # bottom-plate wires on Metal4, under the plates
WIRE_OFFSET = 2.0
ROLES = ["f0", "cf", "f1", "cf", "cf", "f2", "cf", "f3"]   # active columns, west to east

# ROUTING GRID
TRACK = 0.45           # Metal3 track pitch
BUS_TRACK = 0.9        # pitch of the long analog tracks
STUB = 0.2             # Metal2 stubs, Metal3 tracks and Metal4 risers
END = 0.145            # metal beyond a via centre: half a via and the 0.05 end cap
FEOL_GAP = 1.0         # between the front-end extents of two rows
X_WEST = -20.0         # port pins
X_GND = -18.5          # vss strap; the vdd strap is east of the rows

GND, SUPPLY = "vss", "vdd"
PORTS = ["inp", "inn", "gp", "gn", "cfp", "cfn", "outp", "outn", "vrefp", "vrefn", "vcmi", "dh", "dl", "q", "sel0",
         "sel1", "pol", "ps", "psb", "pse", "pa", "pab"]

# Long analog tracks of the two switch channels, above the local ones. The P and N nets mirror each
# other about a grounded track, and further grounded tracks keep the gates and references off them.
BUSES = {0: [GND, "outp", "cfp", GND, "cfn", "outn", GND, "vrefp", "pab", "psb"],
         1: [GND, "gp", "inp", "cfp", "outp", GND, "outn", "cfn", "inn", "gn", GND, "vrefn", "pa", "ps"]}


# DRAWING HELPERS
def via(cell, layer, x, y):
    h = 0.095
    rect(cell, layer, x - h, y - h, x + h, y + h)


def vstub(cell, layer, x, y0, y1, width=STUB):
    lo, hi = min(y0, y1), max(y0, y1)
    rect(cell, layer, x - width / 2, lo - END, x + width / 2, hi + END)


def hwire(cell, layer, y, x0, x1, width=STUB):
    lo, hi = min(x0, x1), max(x0, x1)
    rect(cell, layer, lo - END, y - width / 2, hi + END, y + width / 2)


def stack(cell, x, y, low, high):
    """Single vias from Metal `low` up to Metal `high`, with pads of the minimum area."""
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    cuts = ["Via1", "Via2", "Via3", "Via4"]
    for level in range(low, high):
        via(cell, cuts[level - 1], x, y)
    for level in range(low, high + 1):
        rect(cell, names[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# TRANSISTORS
# The gate is contacted below the channel and taken on Metal1 to a column 0.35 um west of the device, so
# that the gate and every source and drain strip have columns of their own and all stubs can leave upwards.
_mos_cells = {}


def mos_cell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key in _mos_cells:
        return _mos_cells[key]
    cell = gdstk.Cell(f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p"))
    pcell = device(kind, w=f"{w * ng:g}u", l=f"{l:g}u", ng=ng)
    place(cell, pcell, 0, 0)
    pitch = l + 0.38
    gate = 0.34 + l / 2
    last = 0.34 + (ng - 1) * pitch + l
    rect(cell, "GatPoly", min(0.34, gate - 0.15), -0.6, max(last, gate + 0.15), -0.18)
    rect(cell, "Cont", gate - 0.08, -0.53, gate + 0.08, -0.37)
    rect(cell, "Metal1", -0.5, -0.6, gate + 0.18, -0.3)
    via(cell, "Via1", -0.35, -0.45)
    strips = [0.15 + i * pitch for i in range(ng + 1)]
    for x in strips:
        rect(cell, "Metal1", x - 0.125, w - 0.29, x + 0.125, w)
        via(cell, "Via1", x, w - 0.145)
    if kind == "pmos":
        rect(cell, "pSD", -0.18, -0.7, strips[-1] + 0.33, 0)
    _mos_cells[key] = (cell, strips)
    return cell, strips


class Mos:
    """A transistor with its gate net and the nets of its strips, west to east."""

    def __init__(self, kind, w, l, ng, gate, strips):
        self.cell, self.xs = mos_cell(kind, w, l, ng)
        self.kind, self.w = kind, w
        self.gate, self.strips = gate, strips
        assert len(strips) == len(self.xs)
        self.left, self.right = -0.55, self.xs[-1] + 0.35

    def pins(self):
        return [(self.gate, -0.35, -0.45)] + [(net, x, self.w - 0.145) for net, x in zip(self.strips, self.xs)]


# STANDARD CELLS
# Via positions on the kit cells' pins, chosen so that no two stubs share a column. The C input of
# nor3_1 has no free column of its own and jogs east on Metal2 into the fill cell that follows the cell.
STD = {
    "sg13g2_inv_1": (1.44, {"A": (0.47, 1.685), "Y": (0.97, 2.0)}),
    "sg13g2_nand2_1": (1.92, {"B": (0.475, 1.685), "Y": (0.96, 2.3), "A": (1.435, 1.685)}),
    "sg13g2_nor2_1": (1.92, {"A": (0.515, 1.685), "Y": (1.02, 0.9), "B": (1.475, 1.685)}),
    "sg13g2_nor3_1": (2.4, {"A": (0.48, 1.68), "B": (1.44, 1.68), "Y": (2.095, 2.8), "C": (1.92, 1.68, 2.64)}),
    "sg13g2_a21oi_1": (2.4, {"B1": (0.465, 1.6), "Y": (0.965, 1.0), "A1": (1.45, 1.6), "A2": (1.94, 1.69)}),
}
FILL = 0.48
_kit = {}


def kit_cell(name):
    if not _kit:
        for cell in gdstk.read_gds(STDCELLS).cells:
            _kit[cell.name] = cell
    return _kit[name]


class Std:
    def __init__(self, name, **nets):
        self.name, self.nets = name, nets
        self.cell = kit_cell(name)
        self.width, self.table = STD[name]
        self.left, self.right = 0, self.width
        if name == "sg13g2_nor3_1":
            self.right += FILL

    def pins(self):
        out = []
        for port, net in self.nets.items():
            x, y, *jog = self.table[port]
            out.append((net, jog[0] if jog else x, y, x))
        return out


# ROWS
# An "n" row has its vss rail and substrate ties at the foot, a "p" row an NWell band with its vdd rail
# and well ties at the head, and a "std" row the kit cells on their own rails.
class Row:
    def __init__(self, kind):
        self.kind = kind
        self.items = []
        self.taps = []
        self.y = 0.0

    def add(self, x, item):
        self.items.append((x, item))
        return x + item.right

    def tap(self, x):
        self.taps.append(x)

    @property
    def y0(self):
        return {"n": 1.6, "p": 1.0, "std": 0.0}[self.kind]

    @property
    def wmax(self):
        return max(item.w for _, item in self.items) if self.kind != "std" else 0

    @property
    def height(self):
        return {"n": self.y0 + self.wmax, "p": self.y0 + self.wmax + 1.2, "std": 3.78}[self.kind]

    @property
    def feol(self):
        return {"n": (-0.28, self.y0 + self.wmax + 0.2), "p": (self.y0 - 1.0, self.height + 0.5),
                "std": (-0.25, 4.17)}[self.kind]

    def pins(self):
        """(net, stub x, via y, via x) in absolute coordinates."""
        out = []
        for x, item in self.items:
            for p in item.pins():
                net, px, py = p[:3]
                vx = p[3] if len(p) > 3 else px
                out.append((net, x + px, self.y + self.y0 + py, x + vx))
        return out

    @property
    def span(self):
        return (min(x + item.left for x, item in self.items), max(x + item.right for x, item in self.items))


def fill_std_row(row):
    """Positions of fill cells in every gap, so that rails and wells run on."""
    placed = sorted(row.items, key=lambda entry: entry[0])
    ends = [x for x, _ in placed[1:]] + [row.span[1]]
    fills = []
    for (x0, a), x1 in zip(placed, ends):
        x = x0 + a.width
        while x + FILL <= x1 + 1e-6:
            fills.append(x)
            x += FILL
    return fills


# CHANNELS
# Each pin rises on Metal2 to its net's Metal3 track in the channel above its row. A net used in more
# than one channel gets one Metal4 riser, which lands on its track in each of them.
def pack(intervals):
    """Tracks for {net: (x0, x1)}, lowest first, nets sharing a track where they do not overlap."""
    ends, track = [], {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + 0.3 < x0:
                ends[index] = x1
                track[net] = index
                break
        else:
            track[net] = len(ends)
            ends.append(x1)
    return track, len(ends)


def choose_riser(x, lo, hi, taken, width=STUB):
    """The free Metal4 column nearest to x over channels lo to hi, on a 10 nm grid."""
    x = round(x, 2)
    for step in range(400):
        candidate = round(x + (step + 1) // 2 * 0.5 * (1 if step % 2 else -1), 2)
        if all(not (a <= hi and lo <= b) or abs(candidate - cx) >= (width + cw) / 2 + 0.3 for cx, cw, a, b in taken):
            taken.append((candidate, width, lo, hi))
            return candidate
    raise RuntimeError("no free Metal4 column")


def build():
    lib = gdstk.Library("mdac_s1_lib")
    top = gdstk.Cell("mdac_s1")

    # ARRAY COLUMNS
    centres = [PITCH * (a + 1) + UNIT / 2 for a in range(8)]
    bottom_nets = []
    for a, role in enumerate(ROLES):
        if role == "cf":
            bottom_nets.append(("cfp", "cfn"))
        else:
            k = role[1]
            bottom_nets.append((f"bp{k}", f"bn{k}"))
    column = {role: centres[a] for a, role in enumerate(ROLES) if role != "cf"}
    cf_columns = [centres[a] for a, role in enumerate(ROLES) if role == "cf"]

    # SWITCH ROWS, NORTH TO SOUTH
    row_a, row_b, row_c, row_d, row_e, row_f = Row("p"), Row("n"), Row("std"), Row("std"), Row("p"), Row("n")
    rows = [row_a, row_b, row_c, row_d, row_e, row_f]

    # fragments: switches under their own column, decode below them
    for k in range(4):
        cx = column[f"f{k}"]
        bp, bn = f"bp{k}", f"bn{k}"
        devices = [Mos("pmos", 2, 0.13, 2, f"upb{k}", ["vrefp", bp, "vrefp"]),
                   Mos("pmos", 2, 1.0, 2, f"zb{k}", [bp, bn, bp]),
                   Mos("pmos", 2, 0.13, 2, f"dnb{k}", ["vrefp", bn, "vrefp"])]
        x = cx - 4.0
        for device_ in devices:
            x = row_a.add(x, device_) + 1.0
        row_a.tap(cx - 5.5)
        devices = [Mos("nmos", 2, 0.13, 1, "gp", ["inp", bp]),
                   Mos("nmos", 2, 0.13, 1, f"dn{k}", ["vrefn", bp]),
                   Mos("nmos", 2, 1.0, 1, f"z{k}", [bp, bn]),
                   Mos("nmos", 2, 0.13, 1, f"up{k}", [bn, "vrefn"]),
                   Mos("nmos", 2, 0.13, 1, "gn", [bn, "inn"])]
        x = cx - 4.2
        for device_ in devices:
            x = row_b.add(x, device_) + 1.0
        row_b.tap(cx - 5.5)
        cells = [Std("sg13g2_a21oi_1", Y=f"upb{k}", A1="patp", A2=f"s{k}", B1="pau"),
                 Std("sg13g2_inv_1", Y=f"up{k}", A=f"upb{k}"),
                 Std("sg13g2_a21oi_1", Y=f"dnb{k}", A1="patn", A2=f"s{k}", B1="pad"),
                 Std("sg13g2_inv_1", Y=f"dn{k}", A=f"dnb{k}"),
                 Std("sg13g2_nand2_1", Y=f"qsb{k}", A="ql", B=f"s{k}"),
                 Std("sg13g2_nand2_1", Y=f"zb{k}", A="paz", B=f"qsb{k}"),
                 Std("sg13g2_inv_1", Y=f"z{k}", A=f"zb{k}")]
        x = round((cx - 6.72) / FILL) * FILL
        for cell in cells:
            x = row_c.add(x, cell)

    # feedback switches, a quarter of each device under each feedback column
    for cx in cf_columns:
        x = row_a.add(cx - 2.6, Mos("pmos", 2.5, 0.5, 2, "pab", ["outp", "cfp", "outp"])) + 1.0
        row_a.add(x, Mos("pmos", 2.5, 0.5, 2, "pab", ["outn", "cfn", "outn"]))
        row_a.tap(cx - 4.3)
        x = row_b.add(cx - 1.8, Mos("nmos", 2.5, 0.5, 1, "pa", ["outp", "cfp"])) + 1.0
        row_b.add(x, Mos("nmos", 2.5, 0.5, 1, "pa", ["outn", "cfn"]))
        row_b.tap(cx - 3.5)

    # output reset, under the west dummy column
    row_a.add(2.5, Mos("pmos", 2.0, 0.5, 2, "psb", ["outp", "outn", "outp"]))
    row_a.tap(0.5)
    row_b.add(2.5, Mos("nmos", 2.0, 0.5, 1, "ps", ["outp", "outn"]))
    row_b.tap(0.5)

    # dither control latches
    latches = [("q", "ql", "qlb", "kq1", "kq2"), ("sel0", "sl0", "sl0b", "ks1", "ks2"),
               ("sel1", "sl1", "sl1b", "kt1", "kt2"), ("pol", "poll", "polb", "kp1", "kp2")]
    x = 22.08
    for data, held, inverse, kp, kn in latches:
        row_d.add(x, Std("sg13g2_inv_1", Y=inverse, A=held))
        xe = row_e.add(x - 1.5, Mos("pmos", 0.5, 0.13, 1, "psb", [data, held])) + 1.0
        xe = row_e.add(xe, Mos("pmos", 0.42, 0.13, 1, "ps", [held, kp])) + 1.0
        row_e.add(xe, Mos("pmos", 0.42, 0.13, 1, inverse, [kp, SUPPLY]))
        xf = row_f.add(x - 1.5, Mos("nmos", 0.5, 0.13, 1, "ps", [data, held])) + 1.0
        xf = row_f.add(xf, Mos("nmos", 0.42, 0.13, 1, "psb", [held, kn])) + 1.0
        row_f.add(xf, Mos("nmos", 0.42, 0.13, 1, inverse, [kn, GND]))
        x += 6.24
    row_e.tap(20.0)
    row_f.tap(20.0)
    row_e.tap(36.0)
    row_f.tap(36.0)

    # fragment select, decision decode and phase-gated levels
    x = 48.0
    for cell in [Std("sg13g2_nor2_1", Y="s0", A="sl0", B="sl1"),
                 Std("sg13g2_nor2_1", Y="s1", A="sl0b", B="sl1"),
                 Std("sg13g2_nor2_1", Y="s2", A="sl0", B="sl1b"),
                 Std("sg13g2_nor2_1", Y="s3", A="sl0b", B="sl1b"),
                 Std("sg13g2_nand2_1", Y="nd", A="dh", B="dl"),
                 Std("sg13g2_nor2_1", Y="pau", A="pab", B="nd"),
                 Std("sg13g2_nor3_1", Y="pad", A="pab", B="dh", C="dl"),
                 Std("sg13g2_inv_1", Y="paz", A="pazb"),
                 Std("sg13g2_nor3_1", Y="patp", A="pazb", B="qlb", C="poll"),
                 Std("sg13g2_nor3_1", Y="patn", A="pazb", B="qlb", C="polb")]:
        x = row_d.add(x, cell) + FILL

    # zero-level OAI211
    xe, xf = 52.0, 52.0
    for device_ in [Mos("pmos", 1.12, 0.13, 1, "dh", ["za3", "pazb"]),
                    Mos("pmos", 1.12, 0.13, 1, "dl", [SUPPLY, "za3"]),
                    Mos("pmos", 0.74, 0.13, 1, "pa", [SUPPLY, "pazb"]),
                    Mos("pmos", 0.74, 0.13, 1, "nd", [SUPPLY, "pazb"])]:
        xe = row_e.add(xe, device_) + 1.0
    for device_ in [Mos("nmos", 0.74, 0.13, 1, "dh", ["za1", "pazb"]),
                    Mos("nmos", 0.74, 0.13, 1, "dl", ["pazb", "za1"]),
                    Mos("nmos", 0.74, 0.13, 1, "pa", ["za2", "za1"]),
                    Mos("nmos", 0.74, 0.13, 1, "nd", [GND, "za2"])]:
        xf = row_f.add(xf, device_) + 1.0
    row_e.tap(xe + 0.5)
    row_f.tap(xf + 0.5)

    # TOP-PLATE SWITCHES
    # They sit west of the array, beside the P row, so that the summing nodes never enter the switch rows.
    row_t = Row("n")
    x = row_t.add(-11.0, Mos("nmos", 2, 0.13, 2, "pse", ["vcmi", "sump", "vcmi"])) + 1.2
    row_t.add(x, Mos("nmos", 2, 0.13, 2, "pse", ["vcmi", "sumn", "vcmi"]))
    row_t.tap(-5.0)

    route(top, rows, row_t, bottom_nets, centres)
    return lib, top


def pin_extent(row):
    ys = [vy - row.y for _, _, vy, _ in row.pins()]
    return min(ys) - END, max(ys) + END


def route(top, rows, row_t, bottom_nets, centres):
    # CHANNEL CONTENTS
    for row in rows:
        row.y = 0.0
    stubs = [{} for _ in rows]
    for index, row in enumerate(rows):
        for net, x, _, _ in row.pins():
            stubs[index].setdefault(net, []).append(x)
    x_supply = max(max(row.span[1], max(row.taps, default=-1e9) + 1.0) for row in rows) + 2.0

    # bottom-plate wires, risers with a fixed column
    wires = {}
    taken = []
    for cx, (p_net, n_net) in zip(centres, bottom_nets):
        for net, x in ((p_net, cx - WIRE_OFFSET), (n_net, cx + WIRE_OFFSET)):
            wires.setdefault(net, []).append(x)
            taken.append((x, WIRE, -1, 1))
    for net in wires:
        assert {i for i, s in enumerate(stubs) if net in s} <= {0, 1}, net

    # risers
    risers = {}
    for net in sorted({n for s in stubs for n in s}):
        where = [i for i, s in enumerate(stubs) if net in s]
        if len(where) < 2 or net in (GND, SUPPLY) or net in wires:
            continue
        xs = [x for i in where for x in stubs[i][net]]
        risers[net] = (choose_riser(sum(xs) / len(xs), where[0], where[-1], taken), where)

    # each port leaves on its track in the southmost channel that holds it
    port_channel = {}
    for net in PORTS:
        where = [i for i, s in enumerate(stubs) if net in s]
        if where:
            port_channel[net] = where[-1]

    # track intervals and assignment
    tracks = []
    for index, found in enumerate(stubs):
        intervals = {}
        for net, xs in found.items():
            xs = list(xs)
            if net in risers and index in risers[net][1]:
                xs.append(risers[net][0])
            if net in wires:
                xs += wires[net]
            if port_channel.get(net) == index:
                xs.append(X_WEST)
            if net == GND:
                xs.append(X_GND)
            if net == SUPPLY:
                xs.append(x_supply)
            x0, x1 = min(xs) - END, max(xs) + END
            intervals[net] = (net, x0, max(x1, x0 + 0.8))
        assigned, count = {}, 0
        if index in BUSES:
            order = BUSES[index]
            east = max(intervals[net][2] for net in order if net in intervals)
            for slot, net in enumerate(order):
                key = net if net != GND or GND not in assigned else f"{GND}#{slot}"
                if net == GND:
                    x1 = intervals[GND][2] if key == GND and GND in intervals else east
                    intervals[key] = (GND, X_GND - END, max(x1, east))
                assigned[key] = slot
            count = len(order)
        rest = {key: (x0, x1) for key, (_, x0, x1) in intervals.items() if key not in assigned}
        packed, extra = pack(rest)
        assigned = {key: extra + t for key, t in assigned.items()}
        assigned.update(packed)
        tracks.append((intervals, assigned, count + extra, extra))

    # ROW HEIGHTS, FROM THE FOOT
    track_y = [None] * len(rows)
    y = 0.0
    for index in range(len(rows) - 1, -1, -1):
        row = rows[index]
        row.y = y
        first = y + pin_extent(row)[1] + 0.45
        local = tracks[index][3]
        track_y[index] = [first + min(t, local) * TRACK + max(t - local, 0) * BUS_TRACK
                          for t in range(tracks[index][2])]
        last = track_y[index][-1] if track_y[index] else first
        if index:
            above = rows[index - 1]
            y = max(y + row.feol[1] + FEOL_GAP - above.feol[0], last + END + 0.35 - pin_extent(above)[0])
    top_track = track_y[0][-1]

    # ROWS
    for row in rows:
        draw_row(top, row, x_supply)

    # STUBS, TRACKS AND RISERS
    for index, row in enumerate(rows):
        intervals, assigned = tracks[index][:2]
        for net, x, vy, vx in row.pins():
            ty = track_y[index][assigned[net]]
            if row.kind == "std":
                via(top, "Via1", vx, vy)
            if vx != x:
                hwire(top, "Metal2", vy, vx, x, width=0.29)
            vstub(top, "Metal2", x, vy, ty)
            via(top, "Via2", x, ty)
        for key, (net, x0, x1) in intervals.items():
            ty = track_y[index][assigned[key]]
            rect(top, "Metal3", x0, ty - STUB / 2, x1, ty + STUB / 2)
            if net in (GND, SUPPLY):
                strap(top, X_GND if net == GND else x_supply, ty)
            if port_channel.get(net) == index and key == net:
                pin(top, "Metal3", net, X_WEST - END, ty - STUB / 2, X_WEST + 0.6, ty + STUB / 2)
    for net, (x, where) in risers.items():
        ys = [track_y[i][tracks[i][1][net]] for i in where]
        vstub(top, "Metal4", x, min(ys), max(ys))
        for y in ys:
            via(top, "Via3", x, y)

    # ARRAY
    ya = [top_track + 1.5]
    ya.append(ya[0] + PITCH)
    ya.append(ya[1] + UNIT + SUM_GAP)
    ya.append(ya[2] + PITCH)
    draw_array(top, ya, centres, bottom_nets)
    for net, xs in wires.items():
        ys = [track_y[i][tracks[i][1][net]] for i in (0, 1) if net in tracks[i][1]]
        for x in xs:
            rect(top, "Metal4", x - WIRE / 2, min(ys) - END, x + WIRE / 2, ya[2] + UNIT + 0.3 + END)
            for y in ys:
                via(top, "Via3", x, y)

    # TOP-PLATE SWITCHES AND SUMMING-NODE PORTS
    bus_p = ya[1] + UNIT + BUS_CLEAR
    bus_n = ya[2] - BUS_CLEAR - BUS
    order = ["sump", "vcmi", "pse", "sumn"]
    row_t.y = 0.0
    row_t.y = ya[1] + UNIT - 1.0 - pin_extent(row_t)[1] - 0.45 - (len(order) - 1) * TRACK
    first = row_t.y + pin_extent(row_t)[1] + 0.45
    level = {net: first + t * TRACK for t, net in enumerate(order)}
    draw_row(top, row_t, None)
    found = {}
    for net, x, vy, _ in row_t.pins():
        found.setdefault(net, []).append(x)
        vstub(top, "Metal2", x, vy, level[net])
        via(top, "Via2", x, level[net])
    for net in order:
        xs = found[net] + ([X_WEST] if net in ("vcmi", "pse") else [])
        hwire(top, "Metal3", level[net], min(xs), max(max(xs), min(xs) + 0.6))
        if net in ("vcmi", "pse"):
            pin(top, "Metal3", net, X_WEST - END, level[net] - STUB / 2, X_WEST + 0.6, level[net] + STUB / 2)
    for net, bus in (("sump", bus_p), ("sumn", bus_n)):
        x = found[net][0]
        yb = bus + BUS / 2
        vstub(top, "Metal4", x, level[net], yb)
        via(top, "Via3", x, level[net])
        via(top, "Via4", x, yb)
        rect(top, "Metal5", x - 0.31, yb - 0.31, x + 0.31, yb + 0.31)
        rect(top, "TopVia1", x - 0.21, yb - 0.21, x + 0.21, yb + 0.21)
        pin(top, "TopMetal1", net, X_WEST - END, bus, X_WEST + 2.0, bus + BUS)
        rect(top, "TopMetal1", X_WEST - END, bus, centres[-1] + 1.5, bus + BUS)

    # SUPPLY STRAPS
    y_low = rows[-1].y - 0.5
    y_gnd = ya[0] + UNIT / 2
    rect(top, "Metal1", X_GND - 0.5, y_low, X_GND + 0.5, max(y_gnd, row_t.y + 0.5) + 0.5)
    rect(top, "Metal1", X_GND, y_gnd - 0.25, -0.3, y_gnd + 0.25)
    stack(top, -0.3, y_gnd, 1, 5)
    rect(top, "Metal1", x_supply - 0.5, y_low, x_supply + 0.5, rows[0].y + rows[0].height + 0.5)
    pin(top, "Metal1", GND, X_GND - 0.5, y_low, X_GND + 0.5, y_low + 1.0)
    pin(top, "Metal1", SUPPLY, x_supply - 0.5, y_low, x_supply + 0.5, y_low + 1.0)
    pin(top, "Metal3", "pseb", X_WEST - END, y_low - 1.0, X_WEST + 0.6, y_low - 0.8)


def strap(top, x, y):
    """A track dropped onto a Metal1 supply strap; the track itself is the Metal3 pad."""
    via(top, "Via2", x, y)
    rect(top, "Metal2", x - 0.25, y - END, x + 0.25, y + END)
    via(top, "Via1", x, y)


def draw_row(top, row, x_supply):
    for x, item in row.items:
        place(top, item.cell, x, row.y + row.y0)
    lo, hi = row.span
    lo = min([lo] + [x - 0.5 for x in row.taps])
    hi = max([hi] + [x + 1.5 for x in row.taps])
    if row.kind == "std":
        for x in fill_std_row(row):
            place(top, kit_cell("sg13g2_fill_1"), x, row.y)
        rect(top, "Metal1", X_GND - 0.5, row.y - 0.22, lo + 0.1, row.y + 0.22)
        rect(top, "Metal1", hi - 0.1, row.y + 3.56, x_supply + 0.5, row.y + 4.0)
    elif row.kind == "n":
        rect(top, "Metal1", X_GND - 0.5, row.y, hi + 0.5, row.y + 0.5)
        for x in row.taps:
            place(top, device("ptap1", w="1u", l="1u"), x, row.y - 0.25)
    else:
        h = row.height
        rect(top, "Metal1", lo - 0.5, row.y + h - 0.5, x_supply + 0.5, row.y + h)
        rect(top, "NWell", lo - 0.7, row.y + row.y0 - 1.0, hi + 0.7, row.y + h + 0.5)
        for x in row.taps:
            place(top, device("ntap1", w="1u", l="1u"), x, row.y + h - 0.75)


def draw_array(top, ya, centres, bottom_nets):
    unit = device("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    xa = [PITCH * j for j in range(10)]
    for x in xa:
        for y in ya:
            place(top, unit, x, y)
    east = xa[-1] + UNIT + 0.6

    # dummy ring and shields, all on vss
    # The dummies' plates merge on Metal5 with the shield under the summing-node channel, and their top
    # plates are bridged on TopMetal1 and dropped onto that Metal5 in every gap.
    for y in (ya[0], ya[3]):
        rect(top, "Metal5", -0.6, y - 0.6, east, y + UNIT + 0.6)
    for x in (xa[0], xa[-1]):
        rect(top, "Metal5", x - 0.6, ya[0] - 0.6, x + UNIT + 0.6, ya[3] + UNIT + 0.6)
    rect(top, "Metal5", -0.6, ya[1] + UNIT + SHIELD_CLEAR, east, ya[2] - SHIELD_CLEAR)
    bridges = []
    for y in (ya[0], ya[3]):
        for j in range(9):
            bridges.append(("x", xa[j] + UNIT, y + UNIT / 2))
    for x in (xa[0], xa[-1]):
        bridges.append(("y", x + UNIT / 2, ya[0] + UNIT))
        bridges.append(("y", x + UNIT / 2, ya[2] + UNIT))
    bridges.append(("y", xa[-1] + UNIT / 2, ya[1] + UNIT))
    for axis, x, y in bridges:
        gap = PITCH - UNIT if axis == "x" or y != ya[1] + UNIT else SUM_GAP
        if axis == "x":
            rect(top, "TopMetal1", x - 0.5, y - 1.0, x + gap + 0.5, y + 1.0)
            cx, cy = x + gap / 2, y
        else:
            rect(top, "TopMetal1", x - 1.0, y - 0.5, x + 1.0, y + gap + 0.5)
            cx, cy = x, y + gap / 2
        rect(top, "TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)

    # summing-node straps, buses and the grounded track between the buses
    bus_p = ya[1] + UNIT + BUS_CLEAR
    bus_n = ya[2] - BUS_CLEAR - BUS
    for cx in centres:
        rect(top, "TopMetal1", cx - 1.5, ya[1] + UNIT - 1.0, cx + 1.5, bus_p + 1.0)
        rect(top, "TopMetal1", cx - 1.5, bus_n + 0.64, cx + 1.5, ya[2] + 1.0)
    rect(top, "TopMetal1", X_WEST - END, bus_p + 2 * BUS, xa[-1] + UNIT / 2, bus_p + 3 * BUS)

    # bottom-plate contacts, mirrored about the summing-node channel
    # Both wires of a column run under both of its plates, so the P and N plates see the same wiring.
    for cx in centres:
        via(top, "Via4", cx - WIRE_OFFSET, ya[1] - 0.3)
        via(top, "Via4", cx + WIRE_OFFSET, ya[2] + UNIT + 0.3)


def main():
    lib, top = build()
    lib.add(top, *top.dependencies(True))
    gds = os.path.join(ROOT, "build", "gds", "mdac_s1.gds")
    write(lib, top, gds)
    png(gds, os.path.join(ROOT, "doc", "mdac_s1_layout.png"), width=600)


if __name__ == "__main__":
    main()
