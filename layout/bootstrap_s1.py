import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13  # noqa: E402

GAP = 0.6     # Activ to Activ
PITCH = 0.5   # track pitch
WIRE = 0.2
CAP = 11.31   # boost capacitor side

# DEVICE ROWS
# Rows from the bottom, in groups that share a well and a tap. Devices are given as
# (name, kind, w, l, ng, strip nets from the left, gate).
ROWS = [
    ("nmos", [[
        ("XMS", "nmos", "8u", "0.13u", 4, ["in", "out", "in", "out", "in"], "gate"),
        ("XM1", "nmos", "1u", "0.13u", 1, ["in", "bot"], "gate"),
        ("XM5", "nmos", "0.5u", "0.13u", 1, ["bot", "x"], "gate"),
        ("XM2", "nmos", "1u", "0.13u", 1, ["bot", "vss"], "clkb"),
        ("XM8", "nmos", "0.8u", "0.13u", 1, ["vss", "pd"], "clkb"),
    ]]),
    ("nmosHV", [[
        ("XM6", "nmosHV", "1u", "0.45u", 1, ["x", "bot"], "clk"),
        ("XM9", "nmosHV", "0.8u", "0.45u", 1, ["pd", "gate"], "vdd"),
    ]]),
    ("pmos", [[
        ("XM3", "pmos", "0.8u", "0.13u", 1, ["vdd", "top"], "gate"),
        ("XM4", "pmos", "1.6u", "0.13u", 1, ["top", "gate"], "x"),
    ], [
        ("XM7", "pmosHV", "1u", "0.45u", 1, ["x", "vdd"], "clk"),
    ]]),
]
TIES = {"nmos": ["vss"], "nmosHV": ["vss"], "pmos": ["top", "vdd"]}  # tap of each group

# TRACKS
# Band "kg" takes the gates of row k and lies below it, band "ks" its sources and drains above it.
# The boosted gate and plate must not lose charge to fixed nets, so their tracks and trunks lie
# beside nets that follow the input (in, bot, x, top).
BANDS = {
    "1g": ["gate", "clkb"],
    "1s": ["vss", "in", "out", "bot", "x", "pd"],
    "2g": ["clk", "vdd"],
    "2s": ["vss", "pd", "x", "gate", "bot"],
    "3g": ["gate", "x", "clk"],
    "3s": ["vdd", "x", "gate", "top"],
}

# Metal4 trunks (net, x, bands)
TRUNKS = [
    ("vss", 0.5, ["1s", "2s"]),
    ("clk", 1.0, ["2g", "3g"]),
    ("vdd", 1.5, ["2g", "3s"]),
    ("gate", 3.5, ["1g", "2s", "3g", "3s"]),
    ("top", 4.5, ["3s"]),
    ("x", 7.0, ["1s", "2s", "3g", "3s"]),
    ("pd", 7.5, ["1s", "2s"]),
    ("bot", 8.0, ["1s", "2s"]),
]
# ports, each on a track that runs out to the left (-1) or right (1) cell edge
PORTS = [("in", "1s", -1), ("out", "1s", -1), ("gate", "1g", -1), ("clk", "2g", -1), ("clkb", "1g", 1),
         ("vdd", "3s", -1), ("vss", "1s", -1)]


def draw():
    lib = gdstk.Library()
    top = lib.new_cell("bootstrap_s1")
    points = {}

    # DEVICES
    base, rows = 0.0, []
    for number, (kind, groups) in enumerate(ROWS, 1):
        x, heights = 0.3, [1.0]
        for group, tie in zip(groups, TIES[kind]):
            start = x
            for _, device, w, l, ng, nets, gate in group:
                record = sg13.mos(top, device, x, base, w=w, l=l, ng=ng)
                for strip, net in zip(record["strips"], nets):
                    points.setdefault((f"{number}s", net), []).append((strip, record["via_y"]))
                points.setdefault((f"{number}g", gate), []).append(record["gate"])
                heights.append(record["box"][3] - base)
                x = record["box"][2] + GAP
            height = max(heights)
            if kind.endswith("HV") or group[0][1].endswith("HV"):
                # one oxide marker over the group, so the PCells' own ones leave no slot
                sg13.rect(top, "ThickGateOx", start - 0.62, base - 0.62, x - GAP + 0.62, base + height + 0.62)
                x += 0.6
            if kind == "pmos" and not group[0][1].endswith("HV"):
                sg13.rect(top, "pSD", start - 0.18, base - 0.3, x - GAP + 0.18, base + height + 0.3)
            record = sg13.tap(top, "ptap1" if kind.startswith("nmos") else "ntap1", x, base)
            points.setdefault((f"{number}s", tie), []).append((record["strips"][0], record["via_y"]))
            x += 1.0
            if kind == "pmos":
                sg13.rect(top, "NWell", start - 0.62, base - 0.62, x + 0.31, base + height + 0.62)
                x += 2.8  # NWells on different nets
        rows.append((base, base + max(heights)))
        following = len(BANDS.get(f"{number + 1}g", []))
        base += max(heights) + 0.75 + PITCH * (len(BANDS[f"{number}s"]) + following)

    # TRACK HEIGHTS
    level = {}
    for number, (low, high) in enumerate(rows, 1):
        for index, net in enumerate(reversed(BANDS[f"{number}g"])):
            level[(f"{number}g", net)] = low - 0.85 - index * PITCH
        for index, net in enumerate(BANDS[f"{number}s"]):
            level[(f"{number}s", net)] = high + 0.45 + index * PITCH

    # DROPS AND TRUNKS
    sg13.drops(top, points, level)
    cap_base = rows[-1][1] + 0.45 + PITCH * len(BANDS["3s"]) + 0.3
    pad_y = cap_base + 0.82
    plate_y = pad_y + 0.31 + 0.4  # bottom plate's lower edge
    reach = {"bot": [plate_y + 0.3], "top": [pad_y]}
    for net, x, bands in TRUNKS:
        sg13.trunk(top, x, [level[(band, net)] for band in bands], reach.get(net, []))
        for band in bands:
            points.setdefault((band, net), []).append((x, level[(band, net)]))

    # M3 TRACKS AND PORTS
    edges = (0.0, 0.6 + CAP + 0.6)
    ends = {(band, net): (edges[0], None) if side < 0 else (None, edges[1]) for net, band, side in PORTS}
    sg13.tracks(top, points, level, [], ends)
    for net, band, side in PORTS:
        y, edge = level[(band, net)], edges[side > 0]
        sg13.pin(top, "Metal3", net, edge, y - WIRE / 2, edge - 0.5 * side, y + WIRE / 2)

    # BOOST CAPACITOR
    # The bottom plate takes its via in the Metal5 margin. The top plate reaches down over the
    # TopVia1 of its trunk, below the bottom plate.
    x_trunk = dict((net, x) for net, x, _ in TRUNKS)
    left = 0.6
    sg13.place(top, sg13.device("cmim", w=f"{CAP}u", l=f"{CAP}u"), left, plate_y + 0.6)
    sg13.via_stack(top, "Metal4", "Metal5", x_trunk["bot"], plate_y + 0.3)
    sg13.via_stack(top, "Metal4", "TopMetal1", x_trunk["top"], pad_y)
    sg13.rect(top, "TopMetal1", x_trunk["top"] - 0.82, pad_y - 0.82, x_trunk["top"] + 0.82, plate_y + 0.6 + 1.7)
    lib.add(*top.dependencies(True))
    return lib, top


if __name__ == "__main__":
    lib, top = draw()
    sg13.write(lib, top, "build/gds/bootstrap_s1.gds")
    sg13.png("build/gds/bootstrap_s1.gds", "doc/bootstrap_s1_layout.png", width=600)
