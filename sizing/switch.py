#!/usr/bin/env python3
"""Switch on-resistance per um of width against the passed level, NMOS, PMOS and transmission gate."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

COMMAND = "python3 sizing/switch.py"
TABLES = spice_run.ROOT / "sizing" / "tables"
WIDTH_UM = 4.0
VDS = 0.01

CORNERS = {"typical": ("tt", 1.2, 27), "slow_cold": ("ss", 1.14, -20)}
FAMILIES = {"lv": [0.13, 0.5, 1.0, 2.0], "hv": [0.45, 1.0, 2.0]}


def deck(process, vdd, temp, family, lengths):
    # gates fully on, the channel sees VDS across it at the passed level
    lines = ["switch resistance", *spice_run.library_lines(process), ".option num_threads=1",
             f".temp {temp}", f"vdd vdd 0 {vdd}", "vlevel s 0 0", f"vdrain dd s {VDS}"]
    saves = []
    for index, length in enumerate(lengths):
        lines.append(f"xn{index} dd vdd s 0 sg13_{family}_nmos w={WIDTH_UM}u l={length}u")
        lines.append(f"xp{index} dd 0 s vdd sg13_{family}_pmos w={WIDTH_UM}u l={length}u")
        saves += [f"@n.xn{index}.nsg13_{family}_nmos[ids]", f"@n.xp{index}.nsg13_{family}_pmos[ids]"]
    lines += [".control", "save " + " ".join(saves), f"dc vlevel 0 {vdd} 0.02",
              "wrdata switch.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    for corner, (process, vdd, temp) in CORNERS.items():
        rows = []
        for family, lengths in FAMILIES.items():
            data = spice_run.run(deck(process, vdd, temp, family, lengths), ["switch.dat"])["switch.dat"]
            levels = data[:, 0]
            currents = abs(data[:, 1::2])
            for index, length in enumerate(lengths):
                for point, level in enumerate(levels):
                    n_current = currents[point, 2 * index]
                    p_current = currents[point, 2 * index + 1]
                    def per_um(current):
                        return VDS / current * WIDTH_UM if current > 1e-15 else float("inf")
                    rows.append([family, length, round(float(level), 3), per_um(n_current), per_um(p_current),
                                 per_um(n_current + p_current)])
        header = ["family", "l_um", "level_v", "nmos_ohm_um", "pmos_ohm_um", "tgate_ohm_um"]
        spice_run.write_csv(TABLES / f"switch_{corner}.csv", COMMAND, header, rows)
        print(f"{corner}: {len(rows)} rows")


if __name__ == "__main__":
    main()
