"""loop bench: differential and common-mode loop margins of stages 1, 2 and 4 on their own cells."""

import math
import re
import sys

from . import bench

CHOKE = 1e9                 # H; the chokes below are open above 100 Hz
LIMIT = 300                 # s for one stage deck; a failing operating point can run for 15 minutes
START = 85                  # C, the hot corners', where gmin stepping finds every stage's operating point
STEP = 5                    # C between points of the temperature sweep
LEVELS = "levels.txt"

# The stage under test amplifies: ps psb pse pseb pa pab = 0 high 0 high high 0. Its load samples.
AMPLIFY = "0 high 0 high high 0 vdd 0"
SAMPLE = "high 0 high 0 0 high pd pd vdd 0"
CALIBRATED_LOAD = f"0 0 0 0 {SAMPLE} stage_cal wc=6.40 sw=0.5 scale=2 wboot=4"
FRAGMENTS = ["xf0", "xf1", "xf2", "xf3"]
LATCHES = ["ql", "sl0", "sl1", "poll"]     # q, SEL and polarity, held through amplification

# stage: (bootstrap switch, MDAC cell, MDAC instance tail, fragments, latches, OTA units, load instance tail)
STAGES = {
    1: ("bootstrap_s1", "mdac_s1", f"0 0 0 0 {AMPLIFY} mdac_s1", FRAGMENTS, LATCHES, 4, CALIBRATED_LOAD),
    2: ("bootstrap wsw=4u", "mdac_cal", f"0 0 0 0 {AMPLIFY} mdac_cal wc=6.40 sw=0.5", FRAGMENTS, LATCHES, 2,
        CALIBRATED_LOAD),
    4: ("bootstrap wsw=2u", "mdac", f"{AMPLIFY} mdac", [""], [], 1, f"{SAMPLE} stage"),
}


def inner_net(netlist, cell, path):
    """The flat name of net `path` (fragment.net) inside `cell`, as the netlist spells it.

    An extraction joins the hierarchy with underscores (xf0_bp), a schematic keeps the instance (xf0.bp).
    """
    match = re.search(rf"^\.subckt\s+{cell}\s(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    words = {word.lower() for word in match.group(1).split()}
    instance, _, net = path.rpartition(".")
    if not instance:
        if net.lower() in words:
            return net
    elif f"{instance}_{net}".lower() in words:
        return f"{instance}_{net}"
    elif instance.lower() in {line.split()[0].lower() for line in match.group(1).splitlines() if line.split()}:
        return path
    raise ValueError(f"no net {path} in {cell}")


def dc_levels(netlist, stage, choke=CHOKE):
    """Bench chokes that give every node the held phases leave to capacitors its level in operation."""
    _, cell, _, fragments, latches, _, _ = STAGES[stage]
    held = "\n".join(f"lhold{latch} xmdac.{inner_net(netlist, cell, latch)} 0 {choke:g}" for latch in latches)
    plates = []
    for fragment in fragments:
        for side in "pn":
            path = f"{fragment}.b{side}" if fragment else f"b{side}"
            node = inner_net(netlist, cell, path)
            plates.append(f"lplate{fragment}{side} xmdac.{node} vcm {choke:g}")
    plates = "\n".join(plates)
    return f"""* DC LEVELS
* Each choke closes at DC only, so the loops see none of them at their crossings.
* The summing nodes sit at vcmi less a quarter of the output difference, as the feedback capacitors
* would hold them, so the OTA is not left open-loop at DC.
bservop servop 0 v = v(vcmi) + 0.25*(v(outp)-v(outn))
bservon servon 0 v = v(vcmi) - 0.25*(v(outp)-v(outn))
lsump sump servop {choke:g}
lsumn sumn servon {choke:g}

* cmfb nodes where the refresh brings them in steady state
bbalance balance 0 v = v(vbias) + 0.5*(v(outp)+v(outn)) - v(vcm)
lbalance balance breakc {choke:g}
bloadbalance loadbalance 0 v = v(xload.vbias) + 0.5*(v(loadp)+v(loadn)) - v(vcm)
lloadbalance loadbalance xload.cmfb {choke:g}

* sampling plates, shorted by the zero level, at the sampled common mode
{plates}

* latches in the state they sampled (q, SEL and polarity low), and the load's comparators at a down
* decision. Left to the solver, the latches made gmin stepping fail at slow_cold.
{held}
lholdh loadh 0 {choke:g}
lholdl loadl 0 {choke:g}

* load's boosted gates VDD above their input
bboostp boostp 0 v = v(outp) + v(vdd)
bboostn boostn 0 v = v(outn) + v(vdd)
lboostp boostp xload.xbootp.top {choke:g}
lboostn boostn xload.xbootn.top {choke:g}
"""


LOOP_CONTROL = """.control
* differential loop, voltage then current injection
alter @vforwardp[acmag] = 1
alter @vforwardn[acmag] = 1
alter @vforwardn[acphase] = 180
ac dec 20 1e3 1e10
let tv = -(v(breakp) - v(breakn)) / (v(gatep) - v(gaten))
alter @vforwardp[acmag] = 0
alter @vforwardn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
alter @iinjectn[acphase] = 180
ac dec 20 1e3 1e10
let ti = (i(vreturnp) - i(vreturnn)) / (i(vforwardp) - i(vforwardn))
let tdm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0

* common-mode loop at the cmfb node
* Injecting both loops in one analysis moved the differential gain at 1 kHz by 8 dB on the extracted
* cells, whose small asymmetry couples them, so each loop has its own pair of analyses.
alter @vforwardc[acmag] = 1
ac dec 20 1e3 1e10
let tvc = -v(breakc) / v(cmfbin)
alter @vforwardc[acmag] = 0
alter @iinjectc[acmag] = 1
ac dec 20 1e3 1e10
let tic = i(vreturnc) / i(vforwardc)
let tcm = (ac3.tvc * tic - 1) / (ac3.tvc + tic + 2)

* MARGINS
* The margin is 180 minus the wrapped phase lag at the crossing. The common-mode return ratio can start
* near -180 deg, because the output common mode also reaches the inputs through Cf and the tail.
let dm_db = db(ac2.tdm)
let dm_phase = 180 / pi * ph(ac2.tdm)
let cm_db = db(tcm)
let cm_phase = 180 / pi * ph(tcm)
let dm_ugf = 0
let cm_ugf = 0
meas ac dm_ugf when dm_db=0 fall=last
meas ac cm_ugf when cm_db=0 fall=last
meas ac dm_lf find dm_db at=1e3
if dm_ugf > 0 & cm_ugf > 0
  meas ac dm_cross find dm_phase at=dm_ugf
  meas ac cm_cross find cm_phase at=cm_ugf
  let pm = 180 - abs(dm_cross)
  let cm_pm = 180 - abs(cm_cross)
  let dm_mhz = dm_ugf / 1e6
  let cm_mhz = cm_ugf / 1e6
  echo "margins $&pm $&cm_pm crossings $&dm_mhz $&cm_mhz lf_gain $&dm_lf"
else
  echo "a loop gain never crosses 0 dB"
  quit 1
end
.endc
.end
"""


def temperature(header):
    """The corner's temperature in C, from the `.temp` line of its model header."""
    found = re.findall(r"^\.temp\s+(\S+)\s*$", header, re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"expected one .temp line in the header, found {len(found)}")
    return float(found[0])


def levels_control(stop):
    """Operating point at START or just above, then followed in whole steps down to the corner's temperature."""
    start = stop + STEP * max(0, math.ceil((START - stop) / STEP))
    return f""".control
dc temp {start:g} {stop:g} {-STEP:g}
set wr_vecnames
set wr_singlescale
wrdata {LEVELS} all
.endc
.end
"""


def nodesets(table, stop):
    """`.nodeset` lines for every node at the last point of the temperature sweep's table."""
    rows = [line.split() for line in table.splitlines() if line.strip()]
    if len(rows) < 2 or rows[0][0] != "temp-sweep":
        raise ValueError("no temperature sweep in the table")
    names, last = rows[0], rows[-1]
    if len(last) != len(names):
        raise ValueError(f"garbled last row: {len(last)} values for {len(names)} names")
    if abs(float(last[0]) - stop) > 1e-6:
        raise ValueError(f"the sweep ended at {last[0]} C, not at {stop:g} C")
    lines = [f".nodeset v({name})={float(value):.9g}" for name, value in zip(names[1:], last[1:])
             if "#" not in name]
    if not lines:
        raise ValueError("no node in the table")
    return "\n".join(lines)


def deck(corner, stage, choke=CHOKE, levels=None):
    """The stage's deck: its temperature sweep, or with the sweep's `levels` its loop analyses."""
    boot, _, mdac, _, _, units, load = STAGES[stage]
    bias = " ".join(f"ib{index}" for index in range(1, 9))
    # The top level is read, not instantiated: its decoupling lines call cap_cmim with m, without which
    # ngspice drops an OTA's multiplier on its Miller capacitors (see the design notes).
    parents = "\n".join(f".include {bench.ROOT / 'circuits' / (name + '.spice')}" for name in bench.PARENTS)
    if levels is None:
        stop = temperature(corner.header.read_text())
        options, control = "noopiter", levels_control(stop)     # from scratch, Newton alone never converged
    else:
        options, control = "", f"{levels}\n{LOOP_CONTROL}"
    return f"""arrpipe stage {stage} amplifier loops
.include {corner.header}
.include {corner.netlist}
{parents}
.option num_threads=1 {options}
{bench.supplies(corner.vdd)}
* PHASES HELD
* The stage amplifies with a zero decision (dh low, dl high), and its load samples.
vhigh high 0 {corner.vdd}
vpd pd 0 0

* STAGE AND ITS LOAD
xbias pd {bias} vcmi vdd 0 bias
xbootp vcm cfp gp 0 high vdd 0 {boot}
xbootn vcm cfn gn 0 high vdd 0 {boot}
xmdac vcm vcm gp gn cfp cfn outp outn sump sumn vrefp vrefn vcmi 0 high {mdac}
xota gaten gatep outp outn cmfbin ib{stage} vbias 0 pd vdd 0 ota m={units}
xcmfb outp outn cmfbret vcm vbias high 0 pd vdd 0 cmfb
xload outp outn loadp loadn vrefp vrefn vcm vcmi ib{stage + 1} loadh loadl {load}

* BREAKS
* The sources carry no DC, so the operating point is the closed loop.
vreturnp breakp sump dc 0 ac 0
vreturnn breakn sumn dc 0 ac 0
vforwardp breakp gatep dc 0 ac 0
vforwardn breakn gaten dc 0 ac 0
iinjectp 0 breakp dc 0 ac 0
iinjectn 0 breakn dc 0 ac 0
vreturnc breakc cmfbret dc 0 ac 0
vforwardc breakc cmfbin dc 0 ac 0
iinjectc 0 breakc dc 0 ac 0

{dc_levels(corner.netlist.read_text(), stage, choke)}
{control}"""


def margins(log):
    """(pm, cm_pm, dm crossing MHz, cm crossing MHz, low-frequency gain dB) from a run's log."""
    found = [line.split() for line in log.splitlines() if line.startswith("margins ")]
    if len(found) != 1:
        raise ValueError(f"expected one margins line, found {len(found)}")
    words = found[0]
    if len(words) != 8 or words[3] != "crossings" or words[6] != "lf_gain":
        raise ValueError(f"garbled margins line: {' '.join(words)}")
    return tuple(float(words[index]) for index in (1, 2, 4, 5, 7))


def run_stage(corner, stage, choke=CHOKE):
    """The stage's temperature sweep, then its loop deck from the sweep's levels; returns the CPU seconds.

    At slow_cold gmin and source stepping found no operating point, while the same stage at START
    converges and stays on a smooth branch down to -20 C. Every analysis repeats the operating point,
    and from these nodesets each one takes a few Newton iterations.
    """
    folder = corner.folder / f"stage{stage}"
    seconds = bench.run(deck(corner, stage, choke), folder, "levels", limit=LIMIT)
    stop = temperature(corner.header.read_text())
    levels = nodesets((folder / LEVELS).read_text(), stop)
    return seconds + bench.run(deck(corner, stage, choke, levels), folder, "loop", limit=LIMIT)


def main(arguments=sys.argv[1:]):
    corner = bench.Corner()
    choke = float(arguments[0]) if arguments else CHOKE
    failures = []
    for stage in STAGES:
        try:
            seconds = run_stage(corner, stage, choke)
        except SystemExit as failure:
            failures.append(f"stage {stage}: {failure}")
            continue
        folder = corner.folder / f"stage{stage}"
        log = (folder / "loop.log").read_text(errors="replace")
        if any("Transient op started" in (folder / name).read_text(errors="replace")
               for name in ("levels.log", "loop.log")):
            failures.append(f"stage {stage}: the operating point came from the transient fallback")
            continue
        pm, cm_pm, dm_mhz, cm_mhz, gain = margins(log)
        print(f"stage {stage}: differential crossing {dm_mhz:.1f} MHz, low-frequency loop gain {gain:.1f} dB, "
              f"common-mode crossing {cm_mhz:.1f} MHz, {seconds:.0f} CPU-s")
        print(f"pm_deg = {pm:.2f}")
        print(f"cm_pm_deg = {cm_pm:.2f}")
    if failures:
        raise SystemExit("\n".join(failures))


if __name__ == "__main__":
    main()
