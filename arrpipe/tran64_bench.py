"""tran64 bench: 64 conversions at 31/64 fs with weights from stage simulations.

The record is converted in four runs of 16 samples side by side, each from its own operating
point and warm-up, with the sine advanced so that the runs join into one coherent record.
"""

import copy
import os
import pathlib
import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import bench, converter, levels, spectrum, stages, waves

WARM = 5                    # the phases start about three CLK periods after the operating point
SAMPLES = 64
SEGMENTS = 4
CYCLES = 31
AMPLITUDE = levels.VR * 10 ** (-0.5 / 20)


def segment_deck(corner, index, frequency, count):
    # the first sample of this run is sample index * count of the whole record
    phase = 2 * np.pi * frequency * index * count * levels.PERIOD
    periods = WARM + count + levels.LATENCY + 1
    segment = copy.copy(corner)
    segment.seed = corner.seed + index
    return converter.deck(segment, converter.sine_input(AMPLITUDE, frequency, phase), periods,
                          bench.power_up(corner.vdd)), periods


def main():
    corner = bench.Corner()
    weights, gains, _, stage_cpu = stages.weights(corner, corner.folder)
    print("stage gains: " + ", ".join(f"{gain:.4f}" for gain in gains))

    frequency = CYCLES / SAMPLES * levels.FS
    count = SAMPLES // SEGMENTS
    jobs = []
    for index in range(SEGMENTS):
        text, periods = segment_deck(corner, index, frequency, count)
        jobs.append((corner.folder / f"converter{index + 1}", text, periods))
    with ThreadPoolExecutor(max_workers=SEGMENTS) as pool:
        cpu = sum(pool.map(lambda job: bench.run(job[1], job[0], "converter"), jobs))

    codes = []
    for work, _, _ in jobs:
        columns = waves.read(work / "converter.txt")
        record = converter.decode(columns, corner.vdd, converter.sample_times(WARM, count))
        codes.append(converter.codes(record, weights))
    codes = np.concatenate(codes)
    sndr, sfdr = spectrum.figures(codes, CYCLES)

    plot = corner.folder / "tran64_spectrum.png"
    spectrum.plot(codes, CYCLES, plot, f"tran64, schematic, {corner.name}")
    copy = os.environ.get("ARRPIPE_PLOT")
    if copy:
        shutil.copyfile(plot, pathlib.Path(copy))
    (corner.folder / "tran64_codes.txt").write_text("\n".join(f"{code:g}" for code in codes) + "\n")

    simulated = sum(periods for _, _, periods in jobs) * levels.PERIOD * 1e6
    print("codes: " + " ".join(f"{code:g}" for code in codes))
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db_schematic = {sfdr:.2f}")
    print(f"cpu_s_per_us = {cpu / simulated:.1f}")
    print(f"stage_cpu_s = {stage_cpu:.1f}")


if __name__ == "__main__":
    main()
