"""convert bench: 16 conversions of a -0.5 dBFS sine at 5/16 fs, weights from stage simulations."""

import numpy as np

from . import bench, converter, fit, levels, stages, supply, waves

WARM = 5                    # the phases start about three CLK periods after the operating point
SAMPLES = 16
CYCLES = 5
AMPLITUDE = levels.VR * 10 ** (-0.5 / 20)     # V differential


def main():
    corner = bench.Corner()
    weights, gains, _, stage_cpu = stages.weights(corner, corner.folder)
    print("stage gains: " + ", ".join(f"{gain:.4f}" for gain in gains))

    frequency = CYCLES / SAMPLES * levels.FS
    periods = WARM + SAMPLES + levels.LATENCY + 1
    text = converter.deck(corner, converter.sine_input(AMPLITUDE, frequency), periods, bench.power_up(corner.vdd))
    cpu = bench.run(text, corner.folder / "converter", "converter")
    columns = waves.read(corner.folder / "converter" / "converter.txt")
    record = converter.decode(columns, corner.vdd, converter.sample_times(WARM, SAMPLES))
    codes = converter.codes(record, weights)
    reference = AMPLITUDE / levels.LSB * np.sin(2 * np.pi * frequency * record.edges)
    error = fit.best_fit_error(codes, reference)

    start = converter.START + WARM * levels.PERIOD
    stop = start + SAMPLES * levels.PERIOD
    currents = [-supply.mean_current(columns["time"], columns[f"i({source})"], start, stop)
                for source in converter.SUPPLY_SOURCES]
    simulated = periods * levels.PERIOD * 1e6
    print("codes: " + " ".join(f"{code:g}" for code in codes))
    print(f"max_error_lsb = {error:.3f}")
    print(f"power_mw = {supply.power(corner.vdd, currents) * 1e3:.4f}")
    print(f"supply_ma = {currents[0] * 1e3:.4f}")
    print(f"cpu_s_per_us = {cpu / simulated:.1f}")
    print(f"stage_cpu_s = {stage_cpu:.1f}")


if __name__ == "__main__":
    main()
