"""wake bench: two power-down cycles as two runs side by side, DC input at 75 % of full scale.

The first run stops CLK for a 1 ms power-down and releases PD in the first half of a CLK period,
the second keeps CLK running through a 2 us power-down and releases PD in its second half.
"""

import math

import numpy as np

from . import bench, converter, levels, stages, stats, supply, waves, wake

INPUT = 0.75 * levels.VR            # V differential
WARM = 7                            # as tran64: phases and common mode settle first
SETTLED = 5                         # codes converted before power-down, their median is the settled code
BEFORE = WARM + SETTLED + levels.LATENCY
LONG_OFF = 1e-3
SHORT_OFF = 2e-6
AFTER = 1.4e-6                      # converting after each release
QUIET_STEP = 1e-6                   # step limit of the 1 ms run, whose quiet interval needs few points
WINDOWS = {"long": 100e-6, "short": 1e-6}       # PD current averaged over the end of each power-down


def timeline(kind, seed):
    """CLK edges, PD entry and release, and the end of the run."""
    first = bench.clock_edges(converter.START, BEFORE, seed)
    if kind == "long":
        # CLK stops low after its last falling edge, PD rises, and both come back 1 ms later
        entry = converter.START + BEFORE * levels.PERIOD + 5e-9
        restart = entry + LONG_OFF
        release = restart + 20e-9
        stop = release + AFTER
        second = bench.clock_edges(restart, math.ceil((stop - restart) / levels.PERIOD) + 1, seed + 1)
        return np.concatenate([first, second]), entry, release, stop
    # CLK keeps running; PD rises 30 ns into a period and falls 70 ns into one
    entry = converter.START + BEFORE * levels.PERIOD + 30e-9
    periods = BEFORE + round(SHORT_OFF / levels.PERIOD)
    release = converter.START + periods * levels.PERIOD + 70e-9
    stop = release + AFTER
    edges = bench.clock_edges(converter.START, math.ceil((stop - converter.START) / levels.PERIOD) + 1, seed)
    return edges, entry, release, stop


def run_deck(corner, kind):
    edges, entry, release, stop = timeline(kind, corner.seed)
    pd_lines = bench.pwl_steps("pd", "pd", [5e-9, entry, release], [corner.vdd, 0, corner.vdd, 0])
    step = QUIET_STEP if kind == "long" else 20e-9
    text = converter.deck(corner, converter.dc_input(INPUT), 0, pd_lines, edges=edges, stop=stop, step_limit=step)
    return text, edges, entry, release, stop


def judge(corner, kind, work, weights, edges, entry, release, stop):
    """Settled code, codes after release, error and wake-up time, and the power-down currents."""
    columns = waves.read(work / "converter.txt")
    time = columns["time"]

    # samples: falling CLK edges at which stage 1 was sampling, whose decisions all lie inside the run
    falls = edges[1::2]
    falls_p1e = waves.crossings(columns, "v(xadc.p1e)", corner.vdd / 2, rising=False)
    taken = np.array([np.min(np.abs(falls_p1e - fall)) < levels.PERIOD / 8 for fall in falls])
    # the flash holds a sample's decision from 4.25 periods after its edge
    last = stop - (levels.LATENCY - 0.5) * levels.PERIOD
    record = converter.decode(columns, corner.vdd, falls[taken & (falls < last)])
    codes = converter.codes(record, weights)

    finished = record.edges < entry - (levels.LATENCY + 0.5) * levels.PERIOD
    settled = wake.settled_code(codes[finished], SETTLED)
    error, wake_time = wake.figures(record.edges, codes, [(release, stop)], settled)

    start = release - WINDOWS[kind]
    analog = [supply.mean_current(time, columns[f"i({source})"], start, release)
              for source in converter.SUPPLY_SOURCES]
    pd_current = sum(abs(value) for value in analog)
    supply_mean = -supply.mean_current(time, columns["i(vsupply)"], start, release)
    # charge drawn from VDD at entry, above the power-down current
    entry_charge = (-supply.mean_current(time, columns["i(vsupply)"], entry, start) - supply_mean) * (start - entry)
    buffers = -supply.mean_current(time, columns[f"i({converter.LOGIC_SOURCE})"], start, release)
    after = codes[record.edges > release]
    return settled, after, error, wake_time, pd_current, entry_charge, buffers


def main():
    corner = bench.Corner()
    runs = []
    for kind in ("long", "short"):
        text, edges, entry, release, stop = run_deck(corner, kind)
        runs.append((kind, corner.folder / f"wake_{kind}", text, edges, entry, release, stop))
    stage_jobs = stages.jobs(corner, corner.folder)

    jobs = [(work, text, "converter") for _, work, text, *_ in runs]
    jobs += [(work, text, "stage", True) for work, text, _ in stage_jobs]
    cpu = bench.run_all(jobs)
    weights, gains, _ = stages.weights_from_runs(corner, stage_jobs)
    print("stage gains: " + ", ".join(f"{gain:.4f}" for gain in gains))

    errors, wakes, currents = [], [], []
    for index, (kind, work, _, edges, entry, release, stop) in enumerate(runs):
        settled, after, error, wake_time, pd_current, entry_charge, buffers = judge(
            corner, kind, work, weights, edges, entry, release, stop)
        run_stats = stats.read((work / "converter.log").read_text(errors="replace"))
        errors.append(error)
        wakes.append(wake_time)
        currents.append(pd_current)
        print(f"{kind}: settled code {settled:g}; codes after release: " + " ".join(f"{code:g}" for code in after))
        print(f"error_lsb_{kind} = {error:.3f}")
        print(f"pd_current_analog_ua_{kind} = {pd_current * 1e6:.3f}")
        print(f"entry_charge_pc_{kind} = {entry_charge * 1e12:.2f}")
        print(f"pin_buffer_current_ua_{kind} = {buffers * 1e6:.3f}")
        print(f"converter_cpu_s_{kind} = {cpu[index]:.0f}")
        print(f"accepted_points_{kind} = {run_stats.accepted}")

    wake_time = max(wakes)
    print(f"error_lsb = {max(errors):.3f}")
    print("wake_us = " + (f"{wake_time * 1e6:.3f}" if np.isfinite(wake_time) else "never"))
    # pd_current_ua adds the retained logic's leakage and clock current, so it waits for the logic
    print(f"pd_current_analog_ua = {max(currents) * 1e6:.3f}")
    print(f"stage_cpu_s = {sum(cpu[len(runs):]):.0f}")


if __name__ == "__main__":
    main()
