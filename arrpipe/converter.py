"""Whole-converter transient: deck, run and decoding of the codes."""

from dataclasses import dataclass

import numpy as np

from . import bench, encoder, levels, waves

START = 20e-9               # first CLK rising edge
DITHER_PINS = ["q1", "q2", "q3", "sel1a", "sel1b", "sel2a", "sel2b", "sel3a", "sel3b", "pol1", "pol2", "pol3"]
DECISION_PINS = [f"d{stage}{side}" for stage in range(1, 9) for side in "hl"]
FLASH_PINS = ["f1", "f2", "f3"]
XTRTOL = 7                  # trtol with the XSPICE logic in the circuit
SUPPLY_SOURCES = ["vsupply", "vvrefp", "vvrefn", "vvcm"]
LOGIC_SOURCE = "vlogic"      # the pin buffers that stand in for the logic's drivers
COMPARATORS = ([f"xadc.xs{stage}.x{side}" for stage in range(1, levels.STAGES + 1) for side in ("high", "low")]
               + [f"xadc.xflash.xf{index}" for index in (1, 2, 3)])


def resolved_latches(vdd):
    """.ic lines that start every comparator latch resolved.

    The comparators evaluate while PD is high, so the PD-high operating point balances every latch.
    All of them then resolved in the first nanoseconds of a fast_hot run, which stopped on "timestep
    too small"; a latch in the circuit would have resolved long before.
    """
    return "\n".join(f".ic v({path}.o1)={vdd:g} v({path}.o2)=0" for path in COMPARATORS) + "\n"


@dataclass
class Record:
    edges: np.ndarray       # stage-1 sampling edge (p1e falling) of each sample
    d: np.ndarray
    flash: np.ndarray
    q: np.ndarray
    sel: np.ndarray
    pol: np.ndarray


# d_cosim output order: q[2:0], sel[5:0], pol[2:0], each most significant bit first
LOGIC_ORDER = ["q3", "q2", "q1", "sel3b", "sel3a", "sel2b", "sel2a", "sel1b", "sel1a", "pol3", "pol2", "pol1"]


def logic(vdd):
    """q, SEL and polarity generator in Icarus, driving the pins through kit buffers on their own supply."""
    vvp = bench.ROOT / "build" / "rtl" / "arrpipe_qgen.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing; run make rtl")
    digital = " ".join(f"{pin}_logic" for pin in LOGIC_ORDER)
    bridged = " ".join(f"{pin}_bridge" for pin in LOGIC_ORDER)
    buffers = "\n".join(f"xbuf_{pin} {pin} {pin}_bridge vddl 0 sg13g2_buf_1" for pin in LOGIC_ORDER)
    return f"""
* CALIBRATION LOGIC (q, SEL and polarity)
* One bridge threshold at mid-rail, so that Icarus never sees an unknown level as an extra edge.
aclock [clk rst_n] [clk_logic rst_n_logic] clock_bridge
.model clock_bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
alogic [clk_logic rst_n_logic] [{digital}] null qgen
.model qgen d_cosim simulation="ivlng" delay=1n sim_args=["{vvp}"]
adrive [{digital}] [{bridged}] pin_bridge
.model pin_bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise={bench.EDGE:.3g} t_fall={bench.EDGE:.3g})
{LOGIC_SOURCE} vddl 0 {vdd}
{buffers}
"""


def deck(corner, input_lines, periods, pd_lines, edges=None, stop=None, step_limit=20e-9):
    """Whole converter with the logic, from an operating point."""
    if edges is None:
        edges = bench.clock_edges(START, periods, corner.seed)
    stop = stop if stop is not None else START + periods * levels.PERIOD + 10e-9
    pins = " ".join(["vdd", "0", "inp", "inn", "vrefp", "vrefn", "vcm", "clk", "pd"]
                    + DITHER_PINS + DECISION_PINS + FLASH_PINS)
    saved = ["v(xadc.p1e)", "v(clk)", "v(pd)"] + [f"v({pin})" for pin in DITHER_PINS + DECISION_PINS + FLASH_PINS]
    saved += [f"i({source})" for source in SUPPLY_SOURCES + [LOGIC_SOURCE]]
    return f"""arrpipe whole-converter transient
.option num_threads=1 acct
{bench.includes(corner)}
* Trapezoidal integration takes a third fewer Newton iterations than gear here, with codes as close
* to a reltol=1e-4 gear run as gear at 1e-3 (see the design notes).
.option method=trap
{bench.supplies(corner.vdd)}
* INPUT
{input_lines}
* CLOCK AND POWER-DOWN
{bench.pwl_clock("clk", "clk", edges, corner.vdd)}
{pd_lines}
vrst rst_n_source 0 pwl(0 {corner.vdd} 2n {corner.vdd} 2.1n 0 10n 0 10.1n {corner.vdd})
rrst rst_n_source rst_n 100
{logic(corner.vdd)}
* CONVERTER
xadc {pins} arrpipe
{resolved_latches(corner.vdd)}
* ngspice lowers trtol to 1 for the whole circuit once it holds an XSPICE device, which more than
* doubles the time points at the phase edges, so xtrtol sets SPICE's default of 7. A trtol of 30
* stopped converter and stage runs with "timestep too small" and missed the settle tolerances.
.control
set xtrtol={XTRTOL}
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 1n {stop:.6e} 0 {step_limit:.3e}
wrdata converter.txt {" ".join(saved)}
rusage all
.endc
.end
"""


def sine_input(amplitude, frequency, phase=0.0, source_ohm=25):
    """Differential sine about VCM from two sources, amplitude in V differential."""
    half = amplitude / 2
    return (f"vinp inp_source 0 sin({levels.VCM} {half:.6g} {frequency:.9g} 0 0 {np.degrees(phase):.6g})\n"
            f"rinp inp_source inp {source_ohm}\n"
            f"vinn inn_source 0 sin({levels.VCM} {-half:.6g} {frequency:.9g} 0 0 {np.degrees(phase):.6g})\n"
            f"rinn inn_source inn {source_ohm}\n")


def dc_input(differential, source_ohm=25):
    return (f"vinp inp_source 0 {levels.VCM + differential / 2:.6g}\nrinp inp_source inp {source_ohm}\n"
            f"vinn inn_source 0 {levels.VCM - differential / 2:.6g}\nrinn inn_source inn {source_ohm}\n")


def decision_time(stage, sample_edge):
    """Middle of the interval in which stage (1..9, 9 = flash) holds the decision on a sample."""
    return sample_edge + (stage - 1) * levels.PERIOD / 2 + levels.PERIOD / 4


def sample_times(first, count):
    """CLK falling edges, without jitter, of samples first .. first+count-1 of a steady clock."""
    return START + (first + np.arange(count)) * levels.PERIOD + levels.PERIOD / 2


def decode(columns, vdd, nominal):
    """Stage levels, flash codes and dither state of the samples taken near the given CLK falling edges."""
    nominal = np.asarray(nominal, dtype=float)
    count = nominal.size
    falls = waves.crossings(columns, "v(xadc.p1e)", vdd / 2, rising=False)
    edges = waves.nearest(falls, nominal, levels.PERIOD / 8)

    d = np.zeros((count, levels.STAGES), dtype=int)
    for stage in range(1, levels.STAGES + 1):
        times = decision_time(stage, nominal)
        high = waves.bits(columns, f"v(d{stage}h)", times, vdd)
        low = waves.bits(columns, f"v(d{stage}l)", times, vdd)
        d[:, stage - 1] = encoder.decisions(high, low)
    times = decision_time(levels.STAGES + 1, nominal)
    flash = sum(waves.bits(columns, f"v({pin})", times, vdd) for pin in FLASH_PINS)

    q = np.zeros((count, levels.CALIBRATED), dtype=int)
    sel = np.zeros_like(q)
    pol = np.zeros_like(q)
    for stage in range(1, levels.CALIBRATED + 1):
        times = decision_time(stage, nominal) - levels.PERIOD / 2
        q[:, stage - 1] = waves.bits(columns, f"v(q{stage})", times, vdd)
        sel[:, stage - 1] = (waves.bits(columns, f"v(sel{stage}a)", times, vdd)
                             + 2 * waves.bits(columns, f"v(sel{stage}b)", times, vdd))
        pol[:, stage - 1] = waves.bits(columns, f"v(pol{stage})", times, vdd)
    return Record(edges, d, flash, q, sel, pol)


def codes(record, weights):
    return encoder.encode(record.d, record.flash, record.q, record.sel, record.pol, weights)
