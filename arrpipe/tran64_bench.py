"""tran64 bench: 64 conversions at 31/64 fs with weights from stage simulations."""

import os
import pathlib
import shutil

from . import bench, converter, levels, spectrum, stages, waves

WARM = 5                    # the phases start about three CLK periods after the operating point
SAMPLES = 64
CYCLES = 31
AMPLITUDE = levels.VR * 10 ** (-0.5 / 20)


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
    sndr, sfdr = spectrum.figures(codes, CYCLES)

    plot = corner.folder / "tran64_spectrum.png"
    spectrum.plot(codes, CYCLES, plot, f"tran64, schematic, {corner.name}")
    copy = os.environ.get("ARRPIPE_PLOT")
    if copy:
        shutil.copyfile(plot, pathlib.Path(copy))
    (corner.folder / "tran64_codes.txt").write_text("\n".join(f"{code:g}" for code in codes) + "\n")

    simulated = periods * levels.PERIOD * 1e6
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db_schematic = {sfdr:.2f}")
    print(f"cpu_s_per_us = {cpu / simulated:.1f}")
    print(f"stage_cpu_s = {stage_cpu:.1f}")


if __name__ == "__main__":
    main()
