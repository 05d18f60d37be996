"""Stage simulations that give the fragment weights of the calibrated stages."""

import numpy as np

from . import bench, encoder, levels, waves

# cell of each calibrated stage, as the converter instantiates it
CELLS = {1: "stage1", 2: "stage_cal wc=6.40 sw=0.5 scale=2 wboot=4", 3: "stage_cal wc=6.40 sw=0.5 scale=2 wboot=4"}
INPUT_A = 0.06              # V differential, both inside the D = 0 region
INPUT_B = -0.06
WARM = 5                    # the phases start about three CLK periods after the operating point
STEP = WARM + 1 + 2 * levels.FRAGMENTS   # cycle at which the input moves to INPUT_B


def schedule():
    """(q, sel, pol, input) of each cycle."""
    cycles = [(0, 0, 0, INPUT_A)] * (WARM + 1)
    cycles += [(1, fragment, 0, INPUT_A) for fragment in range(levels.FRAGMENTS)]
    cycles += [(1, fragment, 1, INPUT_A) for fragment in range(levels.FRAGMENTS)]
    cycles += [(0, 0, 0, INPUT_B)] * 2
    return cycles


def load_line(stage):
    """The next stage as load, biased from the next bias output."""
    ib = f"ib{stage + 1}"
    if stage < 3:
        return (f"xload outp outn loadp loadn vrefp vrefn vcm vcmi {ib} d2h d2l 0 0 0 0 "
                f"p2 p2b p2e p2eb p1 p1b pdk pd vdd 0 {CELLS[stage + 1]}")
    return f"xload outp outn loadp loadn vrefp vrefn vcm vcmi {ib} d2h d2l p2 p2b p2e p2eb p1 p1b pdk pd vdd 0 stage"


def deck(corner, stage):
    cycles = schedule()
    periods = len(cycles) + 1
    edges = bench.clock_edges(20e-9, periods, corner.seed, jitter=0)
    rises = edges[0::2]
    vdd = corner.vdd

    pins = []
    for name, column in (("q", 0), ("sel0", 1), ("sel1", 1), ("pol", 2)):
        values = []
        for cycle in cycles:
            value = cycle[column]
            if name == "sel0":
                value = value & 1
            if name == "sel1":
                value = value >> 1
            values.append(vdd * value)
        pins.append(bench.pwl_steps(name, f"{name}_drive", rises[1:len(cycles)], values))
        pins.append(f"xbuf_{name} {name} {name}_drive vdd 0 sg13g2_buf_1\n")
    change = rises[STEP] - 20e-9
    inputs = [bench.pwl_steps(name, name, [change], [levels.VCM + sign * INPUT_A / 2, levels.VCM + sign * INPUT_B / 2],
                              rise=1e-9, resistance=25) for name, sign in (("inp", 1), ("inn", -1))]
    ib = f"ib{stage}"
    stop = rises[len(cycles)] + 5e-9
    text = f"""arrpipe stage {stage} weights
.option num_threads=1
{bench.includes(corner, klu=False)}
{bench.supplies(vdd)}{bench.decoupling()}
* INPUT
{"".join(inputs)}
* CLOCK AND DITHER PINS
{bench.pwl_clock("clk", "clk", edges, vdd)}
{bench.power_up(vdd)}{"".join(pins)}
* TIMING AND BIAS
xphases clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb st1 st2 pdk pdkb vdd 0 phases
xbias pd ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vdd 0 bias

* STAGE AND ITS LOAD
xdut inp inn outp outn vrefp vrefn vcm vcmi {ib} d1h d1l q sel0 sel1 pol
+ p1 p1b p1e p1eb p2 p2b pdk pd vdd 0 {CELLS[stage]}
{load_line(stage)}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(p2e) v(d1h) v(d1l)
tran 1n {stop:.6e} 0 20n
wrdata stage.txt v(outp) v(outn) v(p2e) v(d1h) v(d1l)
.endc
.end
"""
    return text, rises[1:len(cycles) + 1]


def measure(columns, vdd, ends_nominal):
    """Gain and fragment shifts from the residues at the end of each amplification.

    ends_nominal: the CLK rising edge that ends each cycle's amplification phase.
    """
    cycles = schedule()
    falls = waves.crossings(columns, "v(p2e)", vdd / 2, rising=False)
    # the warm-up cycles may pass before the phases start, so they are not read
    residue = np.full(len(cycles), np.nan)
    ends = waves.nearest(falls, ends_nominal[WARM:], 10e-9)
    residue[WARM:] = (waves.sample(columns, "v(outp)", ends - 0.3e-9)
                      - waves.sample(columns, "v(outn)", ends - 0.3e-9))
    level_zero_a = residue[WARM]
    level_zero_b = residue[STEP + 1]
    gain = (level_zero_a - level_zero_b) / (INPUT_A - INPUT_B)
    shift = np.zeros((levels.FRAGMENTS, 2))
    for index, (q, fragment, pol, _) in enumerate(cycles):
        if index >= WARM and q:
            shift[fragment, 0 if pol else 1] = level_zero_a - residue[index]
    return gain, shift


def jobs(corner, folder):
    """Run folder, deck and amplification ends of each calibrated stage."""
    return [(folder / f"stage{stage}", *deck(corner, stage)) for stage in range(1, levels.CALIBRATED + 1)]


def weights_from_runs(corner, stage_jobs):
    """Weights, gains and fragment shifts from the finished stage runs."""
    gains = np.zeros(levels.CALIBRATED)
    shifts = np.zeros((levels.CALIBRATED, levels.FRAGMENTS, 2))
    for index, (work, _, ends) in enumerate(stage_jobs):
        gains[index], shifts[index] = measure(waves.read(work / "stage.txt"), corner.vdd, ends)
    return encoder.weights_from_stages(gains, shifts, levels.VR), gains, shifts
