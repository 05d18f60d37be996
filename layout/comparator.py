import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13  # noqa: E402

GAP = 0.6     # Activ to Activ
PITCH = 0.5   # track pitch
UNIT = 1.9    # MIM unit pitch
WIRE = 0.2

# right-half names of the left-half nets (shared nets keep theirs)
MIRROR = {"gp": "gn", "bpp": "bpn", "rpl": "rnl", "x1": "x2", "o1": "o2", "o2": "o1", "i1": "i2",
          "np": "nn", "outp": "outn", "outn": "outp", "inp": "inn", "rp": "rn"}

# DEVICE ROWS
# Rows from the bottom, each with its centre device and the devices of the left half, given as
# (name, kind, w, l, ng, strip nets, gate). Strip nets run from the centre outward, or from left to
# right on a centre device.
ROWS = [
    ("nmos", ("XT", "nmos", "6u", "0.13u", 4, ["vss", "ts", "vss", "ts", "vss"], "fire"), [
        ("XI1", "nmos", "4u", "0.4u", 2, ["ts", "x1", "ts"], "gp"),
        ("XL1", "nmos", "3u", "0.2u", 2, ["o1", "x1", "o1"], "o2"),
    ]),
    ("pmos", ("XFp", "pmos", "0.7u", "0.25u", 2, ["vdd", "fire", "vdd"], "ps"), [
        ("XR1", "pmos", "0.7u", "0.13u", 1, ["x1", "vdd"], "fire"),
        ("XL3", "pmos", "2u", "0.2u", 2, ["vdd", "o1", "vdd"], "o2"),
        ("XR3", "pmos", "0.7u", "0.13u", 1, ["vdd", "o1"], "fire"),
    ]),
    ("nmos", ("XFn", "nmos", "0.5u", "0.25u", 2, ["vss", "fire", "vss"], "ps"), [
        ("XBp", "nmos", "2u", "0.13u", 1, ["vss", "bpp"], "psb"),
        ("XTNp", "nmos", "1.5u", "0.5u", 1, ["bpp", "inp"], "ps"),
        ("XBn1", "nmos", "0.7u", "0.13u", 1, ["vss", "i1"], "o1"),
        ("XUn", "nmos", "1u", "0.13u", 1, ["rpl", "vrefn"], "rp"),
        ("XNn1", "nmos", "1.2u", "0.13u", 1, ["outp", "vss"], "i1"),
        ("XNn2", "nmos", "1.2u", "0.13u", 1, ["vss", "outp"], "outn"),
    ]),
    ("pmos", None, [
        ("XGp", "pmos", "1u", "0.13u", 1, ["vdd", "gp"], "pseb"),
        ("XTPp", "pmos", "1.5u", "0.5u", 1, ["bpp", "inp"], "psb"),
        ("XBp1", "pmos", "1.2u", "0.13u", 1, ["vdd", "i1"], "o1"),
        ("XUp", "pmos", "1.5u", "0.13u", 1, ["rpl", "vrefp"], "rp"),
        ("XNp1", "pmos", "4u", "0.13u", 2, ["vdd", "np", "vdd"], "i1"),
        ("XNp2", "pmos", "4u", "0.13u", 2, ["outp", "np", "outp"], "outn"),
    ]),
]

# TRACKS
# Band "kg" takes the gates of row k and lies below it, band "ks" its sources and drains above it.
# Nets listed together share a height and must stay on their own halves. The latch crosses over in
# band 0, below everything, where o1 and o2 lie between supply tracks so that both see the same load.
# In the stage, rp and rn (and so rpl and rnl) move in opposite directions on the sampling edge, so
# their tracks keep a fixed or common net between them and inp, gp or o1 to avoid a differential kick.
BANDS = {
    "0": [["vdd"], ["o1"], ["o2"], ["vss"]],
    "1g": [["fire"], ["gp", "gn"], ["o2", "o1"]],
    "1s": [["vss"], ["ts"], ["x1", "x2"], ["o1", "o2"]],
    "2g": [["fire"], ["o2", "o1"], ["ps"]],
    "2s": [["fire"], ["vdd"], ["x1", "x2"], ["o1", "o2"]],
    "3g": [["ps"], ["rp", "rn"], ["psb"], ["o1", "o2"], ["i1", "i2"], ["outn", "outp"]],
    "3s": [["fire"], ["bpp", "bpn"], ["vss"], ["inp", "inn"], ["vrefn"], ["rpl", "rnl"], ["i1", "i2"],
           ["outp", "outn"]],
    "4g": [["pseb"], ["rp", "rn"], ["psb"], ["o1", "o2"], ["i1", "i2"], ["outp"], ["outn"]],
    "4s": [["gp", "gn"], ["vdd"], ["inp", "inn"], ["vrefp"], ["rpl", "rnl"], ["i1", "i2"], ["bpp", "bpn"],
           ["np", "nn"], ["outp", "outn"]],
}

# Metal4 trunks of the left half (mirrored on the right): net, distance from the centre line, bands.
# The latch crosses over in bands 0 and 4g, so o2 and outn have a second trunk on the left. The rpl
# trunk stays far from gp, because their coupling adds to the reference capacitor.
TRUNKS = [
    ("fire", 0.0, ["1g", "2g", "2s", "3s"]),
    ("o2", 1.4, ["0", "1g", "2g"]),
    ("o1", 1.9, ["0", "1s", "2s", "3g", "4g"]),
    ("x1", 2.4, ["1s", "2s"]),
    ("gp", 2.9, ["1g", "4s"]),
    ("ps", 3.9, ["2g", "3g"]),
    ("vss", 4.4, ["0", "1s", "3s"]),
    ("vdd", 4.9, ["0", "2s", "4s"]),
    ("bpp", 5.4, ["3s", "4s"]),
    ("inp", 5.9, ["3s", "4s"]),
    ("psb", 6.4, ["3g", "4g"]),
    ("rp", 6.9, ["3g", "4g"]),
    ("i1", 7.4, ["3g", "3s", "4g", "4s"]),
    ("outn", 7.9, ["3g", "4g"]),
    ("outp", 8.4, ["3s", "4g", "4s"]),
    ("rpl", 10.4, ["3s", "4s"]),
]

# ports, each on a track that runs out to the left (-1), right (1) or both (0) cell edges
PORTS = [("inp", "3s", -1), ("inn", "3s", 1), ("vrefp", "4s", 0), ("vrefn", "3s", 0), ("ps", "3g", 0),
         ("psb", "4g", 0), ("pseb", "4g", 0), ("rp", "4g", -1), ("rn", "4g", 1), ("outp", "4s", -1),
         ("outn", "4s", 1), ("vdd", "4s", 0), ("vss", "3s", 0)]


def mirrored(net, side):
    return MIRROR.get(net, net) if side > 0 else net


def draw(name, reference_units):
    lib = gdstk.Library()
    top = lib.new_cell(name)
    points = {}  # (band, net) -> every via on the track

    def drop(band, net, x, y):
        points.setdefault((band, net), []).append((x, y))

    # DEVICES
    base, rows, half_width = 0.0, [], 12.8
    for number, (kind, centre, side_devices) in enumerate(ROWS, 1):
        heights, edge = [1.0], GAP / 2
        if centre:
            _, device, w, l, ng, nets, gate = centre
            width = max(p.bounding_box()[1][0] for p in sg13.device(device, w=w, l=l, ng=ng).polygons
                        if (p.layer, p.datatype) == sg13.LAYER["Activ"])
            record = sg13.mos(top, device, -width / 2, base, w=w, l=l, ng=ng)
            for x, net in zip(record["strips"], nets):
                drop(f"{number}s", net, x, record["via_y"])
            drop(f"{number}g", gate, *record["gate"])
            heights.append(record["box"][3] - base)
            edge = width / 2 + GAP
        for side in (-1, 1):
            u = edge
            for _, device, w, l, ng, nets, gate in side_devices:
                record = sg13.mos(top, device, side * u, base, mirror=side < 0, w=w, l=l, ng=ng)
                for x, net in zip(record["strips"], nets):
                    drop(f"{number}s", mirrored(net, side), x, record["via_y"])
                drop(f"{number}g", mirrored(gate, side), *record["gate"])
                heights.append(record["box"][3] - base)
                u += record["box"][2] - record["box"][0] + GAP
            record = sg13.tap(top, "ptap1" if kind == "nmos" else "ntap1", side * u, base, mirror=side < 0)
            drop(f"{number}s", "vss" if kind == "nmos" else "vdd", record["strips"][0], record["via_y"])
        half_width = max(half_width, u + 1.3)
        height = max(heights)
        if kind == "pmos":
            sg13.rect(top, "NWell", -u - 1.31, base - 0.31, u + 1.31, base + height + 0.31)
            # one implant over the row, as the devices' own ones leave slots under pSD.b
            sg13.rect(top, "pSD", -u + GAP - 0.18, base - 0.3, u - GAP + 0.18, base + height + 0.3)
        rows.append((base, base + height))
        base += height + 0.75 + PITCH * (len(BANDS[f"{number}s"]) + len(BANDS.get(f"{number + 1}g", [])))

    # TRACK HEIGHTS
    level = {}
    for number, (low, high) in enumerate(rows, 1):
        below = [("0", nets) for nets in BANDS["0"]] if number == 1 else []
        below += [(f"{number}g", nets) for nets in BANDS[f"{number}g"]]
        for index, (band, nets) in enumerate(reversed(below)):
            for net in nets:
                level[(band, net)] = low - 0.85 - index * PITCH
        for index, nets in enumerate(BANDS[f"{number}s"]):
            for net in nets:
                level[(f"{number}s", net)] = high + 0.45 + index * PITCH

    # CAPACITOR HEIGHTS
    cap_base = rows[-1][1] + 0.45 + PITCH * len(BANDS["4s"]) + 0.3
    pad_y = cap_base + 0.82   # TopVia1 of the top plate
    island_y = pad_y + 0.71   # lower edge of the bottom plates
    first, reference = 2.0, 10.6  # first input unit and the reference units, from the centre line

    # DROPS AND TRUNKS
    sg13.drops(top, points, level)
    trunk_x = {}
    for net, u, bands in TRUNKS:
        for side in (-1, 1):
            x, n = side * u, mirrored(net, side)
            reach = {"gp": [pad_y], "bpp": [island_y + 0.3], "rpl": [island_y + 0.3]}.get(net, [])
            trunk_x[n] = x
            sg13.trunk(top, x, [level[(band, n)] for band in bands], reach)
            for band in bands:
                points.setdefault((band, n), []).append((x, level[(band, n)]))

    # M3 TRACKS AND PORTS
    ends = {(band, net): (-half_width if side <= 0 else None, half_width if side >= 0 else None)
            for net, band, side in PORTS}
    shared = [[(band, net) for net in nets] for band, rows in BANDS.items() for nets in rows]
    sg13.tracks(top, points, level, shared, ends)
    for net, band, side in PORTS:
        y = level[(band, net)]
        for edge in (-1, 1):
            if side in (0, edge):
                sg13.pin(top, "Metal3", net, edge * half_width, y - WIRE / 2, edge * (half_width - 0.5),
                         y + WIRE / 2)

    # CAPACITORS
    # Each half has its eight input units next to the centre line and the reference units outside
    # them, on two Metal5 islands under one TopMetal1 plate.
    unit = sg13.device("cmim", w="1.3u", l="1.3u")
    for side in (-1, 1):
        def place_unit(u, row):
            sg13.place(top, unit, side * u - (1.3 if side < 0 else 0), island_y + 0.6 + row * UNIT)

        for column in range(4):
            for row in range(2):
                place_unit(first + column * UNIT, row)
        for row in range(reference_units):
            place_unit(reference, row)
        for net, start, end in (("bpp", first, first + 3 * UNIT + 1.3), ("rpl", reference, reference + 1.3)):
            x = trunk_x[mirrored(net, side)]
            if not start - 0.4 < abs(x) < end + 0.4:
                raise RuntimeError(f"trunk of {net} misses its island")
            sg13.via_stack(top, "Metal4", "Metal5", x, island_y + 0.3)
        sg13.via_stack(top, "Metal4", "TopMetal1", trunk_x[mirrored("gp", side)], pad_y)
        last = first + 3 * UNIT + 1.3
        sg13.rect(top, "TopMetal1", side * (first - 0.2), pad_y - 0.82, side * (last + 0.2), island_y + UNIT + 2.1)
        # The plate reaches the reference units only over their own width (1.64 um, TM1.a), so their
        # bottom plate sees about as much of it per unit as the input units do.
        bottom = island_y + 0.6 - 0.17
        sg13.rect(top, "TopMetal1", side * last, bottom, side * (reference + 1.47),
                  bottom + (reference_units - 1) * UNIT + 1.64)
    lib.add(*top.dependencies(True))
    return lib, top


def main(name="comparator", reference_units=1):
    lib, top = draw(name, reference_units)
    sg13.write(lib, top, f"build/gds/{name}.gds")
    sg13.png(f"build/gds/{name}.gds", f"doc/{name}_layout.png", width=600)


if __name__ == "__main__":
    main()
