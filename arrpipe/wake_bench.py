"""wake bench: two power-down cycles with a DC input at 75 % of full scale."""

import numpy as np

from . import bench, converter, levels, stages, supply, waves, wake

INPUT = 0.75 * levels.VR            # V differential
SETTLED = 25                        # CLK periods before the first power-down
LONG_OFF = 1e-3                     # CLK stopped
BETWEEN = 20                        # periods converted between the power-downs
SHORT_OFF = 100                     # periods of the second power-down, CLK running
AFTER = 22                          # periods converted after the second release


def timeline(seed):
    """CLK edges and the PD entry and release times."""
    first = bench.clock_edges(converter.START, SETTLED, seed)
    entry_long = converter.START + SETTLED * levels.PERIOD + 5e-9
    restart = entry_long + LONG_OFF
    second = bench.clock_edges(restart, BETWEEN + SHORT_OFF + AFTER + 1, seed + 1)
    # first release in the first half of a CLK period, second one in the second half
    release_long = restart + 20e-9
    entry_short = restart + (BETWEEN + 1) * levels.PERIOD + 30e-9
    release_short = restart + (BETWEEN + 1 + SHORT_OFF) * levels.PERIOD + 70e-9
    stop = restart + (BETWEEN + SHORT_OFF + AFTER + 1) * levels.PERIOD
    return np.concatenate([first, second]), (entry_long, release_long, entry_short, release_short), restart, stop


def main():
    corner = bench.Corner()
    weights, gains, _, stage_cpu = stages.weights(corner, corner.folder)
    print("stage gains: " + ", ".join(f"{gain:.4f}" for gain in gains))

    edges, (entry_long, release_long, entry_short, release_short), restart, stop = timeline(corner.seed)
    pd_lines = bench.pwl_steps("pd", "pd", [5e-9, entry_long, release_long, entry_short, release_short],
                               [corner.vdd, 0, corner.vdd, 0, corner.vdd, 0])
    text = converter.deck(corner, converter.dc_input(INPUT), 0, pd_lines, edges=edges, stop=stop, step_limit=1e-6)
    cpu = bench.run(text, corner.folder / "converter", "converter")
    columns = waves.read(corner.folder / "converter" / "converter.txt")

    # samples: falling CLK edges at which the converter was sampling
    falls = edges[1::2]
    falls_p1e = waves.crossings(columns, "v(xadc.p1e)", corner.vdd / 2, rising=False)
    taken = np.array([np.min(np.abs(falls_p1e - fall)) < levels.PERIOD / 8 for fall in falls])
    last = stop - (levels.LATENCY + 0.5) * levels.PERIOD
    nominal = falls[taken & (falls < last)]
    record = converter.decode(columns, corner.vdd, nominal)
    codes = converter.codes(record, weights)

    before = codes[record.edges < entry_long]
    settled = wake.settled_code(before)
    windows = [(release_long, entry_short), (release_short, stop)]
    error, wake_time = wake.figures(record.edges, codes, windows, settled)

    time = columns["time"]
    currents = []
    for entry, release in ((entry_long, release_long), (entry_short, release_short)):
        # the first microsecond after entry discharges the phase lines and decoupling
        currents.append(-supply.mean_current(time, columns["i(vsupply)"], entry + 1e-6, release))
    pd_current = max(currents)

    print("settled code: " + f"{settled:g}")
    print("codes after release: " + " ".join(f"{code:g}" for code in codes[record.edges > release_long][:24]))
    print(f"error_lsb = {error:.3f}")
    print("wake_us = " + (f"{wake_time * 1e6:.3f}" if np.isfinite(wake_time) else "never"))
    # pd_current_ua waits for the leakage of the retained logic, which is not built yet
    print(f"pd_current_analog_ua = {pd_current * 1e6:.3f}")
    print(f"pd_current_clock_stopped_ua = {currents[0] * 1e6:.3f}")
    print(f"pd_current_clock_running_ua = {currents[1] * 1e6:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"stage_cpu_s = {stage_cpu:.1f}")


if __name__ == "__main__":
    main()
