"""convert bench: 16 conversions of a -0.5 dBFS sine at 5/16 fs, weights from stage simulations."""

import numpy as np

from . import bench, converter, fit, levels, stages, stats, supply, waves

WARM = 7                    # as tran64: phases from the third CLK period, then the common-mode start-up
SAMPLES = 16
CYCLES = 5
AMPLITUDE = levels.VR * 10 ** (-0.5 / 20)     # V differential


def main():
    corner = bench.Corner()
    frequency = CYCLES / SAMPLES * levels.FS
    periods = WARM + SAMPLES + levels.LATENCY + 1
    text = converter.deck(corner, converter.sine_input(AMPLITUDE, frequency), periods, bench.power_up(corner.vdd))
    work = corner.folder / "converter"
    stage_jobs = stages.jobs(corner, corner.folder)

    # the converter run is the longest, so it starts first
    runs = [(work, text, "converter")] + [(folder, deck, "stage", True) for folder, deck, _ in stage_jobs]
    cpu = bench.run_all(runs)
    weights, gains, _ = stages.weights_from_runs(corner, stage_jobs)
    print("stage gains: " + ", ".join(f"{gain:.4f}" for gain in gains))

    columns = waves.read(work / "converter.txt")
    record = converter.decode(columns, corner.vdd, converter.sample_times(WARM, SAMPLES))
    codes = converter.codes(record, weights)
    reference = AMPLITUDE / levels.LSB * np.sin(2 * np.pi * frequency * record.edges)
    fixed_phase_error = fit.best_fit_error(codes, reference)
    error, delay = fit.sine_fit_error(codes, record.edges, frequency)

    start = converter.START + WARM * levels.PERIOD
    stop = start + SAMPLES * levels.PERIOD
    time = columns["time"]
    currents = [-supply.mean_current(time, columns[f"i({source})"], start, stop)
                for source in converter.SUPPLY_SOURCES]
    logic = -supply.mean_current(time, columns[f"i({converter.LOGIC_SOURCE})"], start, stop)
    run_stats = stats.read((work / "converter.log").read_text(errors="replace"))
    simulated = periods * levels.PERIOD * 1e6

    print("codes: " + " ".join(f"{code:g}" for code in codes))
    print(f"max_error_lsb = {error:.3f}")
    # the sampling instant against the p1e crossing, and the error if it were taken at the crossing
    print(f"sampling_delay_ps = {delay * 1e12:.0f}")
    print(f"fixed_phase_error_lsb = {fixed_phase_error:.3f}")
    print(f"power_mw = {supply.power(corner.vdd, currents + [logic]) * 1e3:.4f}")
    print(f"analog_power_mw = {supply.power(corner.vdd, currents) * 1e3:.4f}")
    print(f"pin_buffer_power_mw = {supply.power(corner.vdd, [logic]) * 1e3:.4f}")
    print(f"supply_ma = {currents[0] * 1e3:.4f}")
    print(f"cpu_min_per_us = {cpu[0] / 60 / simulated:.2f}")
    print(f"iterations_per_point = {run_stats.iterations_per_point:.2f}")
    print(f"converter_cpu_s = {cpu[0]:.0f}")
    print(f"stage_cpu_s = {sum(cpu[1:]):.0f}")


if __name__ == "__main__":
    main()
