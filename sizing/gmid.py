#!/usr/bin/env python3
"""gm/ID tables of the SG13G2 low- and high-voltage MOS devices at the typical corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

COMMAND = "python3 sizing/gmid.py"
TABLES = spice_run.ROOT / "sizing" / "tables"
VDD = 1.2
VDS = 0.6
WIDTH_UM = 4.0

DEVICES = {
    "sg13_lv_nmos": (+1, [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]),
    "sg13_lv_pmos": (-1, [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]),
    "sg13_hv_nmos": (+1, [0.45, 1.0, 2.0]),
    "sg13_hv_pmos": (-1, [0.45, 1.0, 2.0]),
}
QUANTITIES = ["ids", "gm", "gds", "cgg", "vth"]


def sweep_deck(device, polarity, lengths):
    # NMOS source and bulk at 0, PMOS source and bulk at VDD; the sweep variable is |VGS|
    lines = ["gm/ID sweep", *spice_run.library_lines("tt"), ".option num_threads=1",
             f"vdd vdd 0 {VDD}", "vgs gs 0 0"]
    if polarity > 0:
        lines += ["eg g 0 gs 0 1", f"vd d 0 {VDS}"]
        source, bulk = "0", "0"
    else:
        lines += [f"eg g 0 vdd gs 1", f"vd d 0 {VDD - VDS}"]
        source, bulk = "vdd", "vdd"
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g {source} {bulk} {device} w={WIDTH_UM}u l={length}u ng=1")
    saves = [f"@n.xm{index}.n{device}[{quantity}]" for index in range(len(lengths)) for quantity in QUANTITIES]
    lines += [".control", "save " + " ".join(saves), "dc vgs 0.05 1.2 0.01",
              "wrdata sweep.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tabulate(device, polarity, lengths):
    data = spice_run.run(sweep_deck(device, polarity, lengths), ["sweep.dat"])["sweep.dat"]
    # wrdata repeats the sweep column before every vector
    vgs = data[:, 0]
    values = data[:, 1::2]
    rows = []
    for index, length in enumerate(lengths):
        block = values[:, index * len(QUANTITIES):(index + 1) * len(QUANTITIES)]
        ids, gm, gds, cgg, vth = (np.abs(block[:, k]) for k in range(len(QUANTITIES)))
        for point in range(len(vgs)):
            if ids[point] < 1e-12:
                continue
            gm_id = gm[point] / ids[point]
            rows.append([length, round(float(vgs[point]), 4), float(ids[point] / WIDTH_UM), float(gm_id),
                         float(gm[point] / (2 * np.pi * cgg[point]) / 1e9), float(gm[point] / gds[point]),
                         float(2 / gm_id), float(vth[point])])
    header = ["l_um", "vgs_v", "id_per_w_a_per_um", "gm_id_per_v", "ft_ghz", "gm_gds", "vdsat_2id_gm_v", "vth_v"]
    spice_run.write_csv(TABLES / f"gmid_{device}.csv", COMMAND, header, rows)
    return rows


def main():
    for device, (polarity, lengths) in DEVICES.items():
        rows = tabulate(device, polarity, lengths)
        print(f"{device}: {len(rows)} rows")


if __name__ == "__main__":
    main()
