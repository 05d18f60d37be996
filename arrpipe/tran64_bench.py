"""tran64 bench: 64 conversions at 31/64 fs with weights from stage simulations.

The record is converted in four runs of 16 samples side by side, each from its own operating
point and warm-up, with the sine advanced so that the runs join into one coherent record.
"""

import copy
import os
import pathlib
import shutil

import numpy as np

from . import bench, converter, levels, spectrum, stages, stats, waves

WARM = 7                    # phases from the third CLK period, then the common-mode start-up
SAMPLES = 64
SEGMENTS = 4
CYCLES = 31
AMPLITUDE = levels.VR * 10 ** (-0.5 / 20)


def segment_deck(corner, index, frequency, count):
    # the first sample of this run is sample index * count of the whole record
    phase = 2 * np.pi * frequency * index * count * levels.PERIOD
    # the flash decides on the last sample 4.25 periods after it was taken
    periods = WARM + count + levels.LATENCY - 1
    segment = copy.copy(corner)
    segment.seed = corner.seed + index
    return converter.deck(segment, converter.sine_input(AMPLITUDE, frequency, phase), periods,
                          bench.power_up(corner.vdd)), periods


def main():
    corner = bench.Corner()
    frequency = CYCLES / SAMPLES * levels.FS
    count = SAMPLES // SEGMENTS
    segments = []
    for index in range(SEGMENTS):
        text, periods = segment_deck(corner, index, frequency, count)
        segments.append((corner.folder / f"converter{index + 1}", text, periods))
    stage_jobs = stages.jobs(corner, corner.folder)

    # longest runs first, so that the stage runs fill in behind them
    runs = [(work, text, "converter") for work, text, _ in segments]
    runs += [(work, text, "stage", True) for work, text, _ in stage_jobs]
    cpu = bench.run_all(runs)
    converter_cpu = sum(cpu[:SEGMENTS])
    stage_cpu = sum(cpu[SEGMENTS:])

    weights, gains, _ = stages.weights_from_runs(corner, stage_jobs)
    print("stage gains: " + ", ".join(f"{gain:.4f}" for gain in gains))

    codes = []
    run_stats = []
    for work, _, _ in segments:
        columns = waves.read(work / "converter.txt")
        record = converter.decode(columns, corner.vdd, converter.sample_times(WARM, count))
        codes.append(converter.codes(record, weights))
        run_stats.append(stats.read((work / "converter.log").read_text(errors="replace")))
    codes = np.concatenate(codes)
    sndr, sfdr = spectrum.figures(codes, CYCLES)

    plot = corner.folder / "tran64_spectrum.png"
    spectrum.plot(codes, CYCLES, plot, f"tran64, {corner.name}")
    destination = os.environ.get("ARRPIPE_PLOT")
    if destination:
        shutil.copyfile(plot, pathlib.Path(destination))
    (corner.folder / "tran64_codes.txt").write_text("\n".join(f"{code:g}" for code in codes) + "\n")

    total = sum(run_stats[1:], run_stats[0])
    periods = sum(periods for _, _, periods in segments)
    simulated = periods * levels.PERIOD * 1e6
    print("codes: " + " ".join(f"{code:g}" for code in codes))
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db_circuit = {sfdr:.2f}")
    print(f"accepted_points_per_period = {total.accepted / periods:.0f}")
    print(f"rejected_points_per_period = {total.rejected / periods:.0f}")
    print(f"iterations_per_point = {total.iterations_per_point:.2f}")
    print(f"cpu_min_per_us = {converter_cpu / 60 / simulated:.2f}")
    print(f"converter_cpu_s = {converter_cpu:.0f}")
    print(f"stage_cpu_s = {stage_cpu:.0f}")


if __name__ == "__main__":
    main()
