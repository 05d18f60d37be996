"""loop bench: differential and common-mode loop margins of stages 1, 2 and 4 on their own cells.

Each stage amplifies with its phases held, with the next stage sampling as its load and its
current from the bias block. The loops are broken at the OTA inputs and at the cmfb node by
Middlebrook's double injection. The three stages run as separate decks side by side, because
the operating point of all three in one circuit failed every homotopy.

At slow and cold corners the stage-1 deck failed every homotopy, and the transient fallback could
leave the stage dead or run for half an hour. A deck that fails or runs out of time is run again
after the stage has started up in a transient from power-down, as the settle bench does, with the
bias block's final state as its nodeset. Seeding every stage so slowed the typical stage-2 deck,
whose own operating point converges, so the seed is only the second try.
"""

import math
from concurrent.futures import ThreadPoolExecutor

from . import bench

START_UP = 2e-6             # PD falls at 5 ns; the bias starts within 250 ns
FIRST_TRY = 300             # s of wall time for the loop deck on its own; it takes under 110 CPU-s where it converges

# The stage under test amplifies: ps psb pse pseb pa pab = 0 high 0 high high 0. Its load samples.
AMPLIFY = "0 high 0 high high 0 vdd 0"
SAMPLE = "high 0 high 0 0 high pd pd vdd 0"
CALIBRATED_LOAD = f"0 0 0 0 {SAMPLE} stage_cal wc=6.40 sw=0.5 scale=2 wboot=4"

# stage: (bootstrap switch, MDAC instance tail, OTA units, load instance tail)
STAGES = {
    1: ("bootstrap_s1", f"0 0 0 0 {AMPLIFY} mdac_s1", 4, CALIBRATED_LOAD),
    2: ("bootstrap wsw=4u", f"0 0 0 0 {AMPLIFY} mdac_cal wc=6.40 sw=0.5", 2, CALIBRATED_LOAD),
    4: ("bootstrap wsw=2u", f"{AMPLIFY} mdac", 1, f"{SAMPLE} stage"),
}


# In the start-up transient the feedback capacitors hold the summing nodes, as in the circuit.
DC_LEVELS = """* DC LEVELS OF THE CHARGE-HELD NODES
* 1 GH chokes, open above 100 Hz, close the loops at DC only. The summing nodes sit at vcmi less a
* quarter of the output difference, as the feedback capacitors would hold them, so the OTA is not
* left open-loop at DC. The cmfb node sits where the refresh capacitors bring it in steady state.
bservop servop 0 v = v(vcmi) + 0.25*(v(outp)-v(outn))
bservon servon 0 v = v(vcmi) - 0.25*(v(outp)-v(outn))
lsump sump servop 1G
lsumn sumn servon 1G
bbalance balance 0 v = v(vbias) + 0.5*(v(outp)+v(outn)) - v(vcm)
lbalance balance breakc 1G
"""

START_UP_CONTROL = """.control
set filetype=ascii
tran 1n {stop} {start}
write final.raw
.endc
.end
"""

LOOP_CONTROL = """.control
* differential loop, voltage then current injection
alter @vforwardp[acmag] = 1
alter @vforwardn[acmag] = 1
alter @vforwardn[acphase] = 180
ac dec 40 1e3 1e10
let tv = -(v(breakp) - v(breakn)) / (v(gatep) - v(gaten))
alter @vforwardp[acmag] = 0
alter @vforwardn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
alter @iinjectn[acphase] = 180
ac dec 40 1e3 1e10
let ti = (i(vreturnp) - i(vreturnn)) / (i(vforwardp) - i(vforwardn))
let tdm = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0

* common-mode loop at the cmfb node
* Injecting both loops in one analysis moved the differential gain at 1 kHz by 8 dB on the extracted
* cells, whose small asymmetry couples them, so each loop has its own pair of analyses.
alter @vforwardc[acmag] = 1
ac dec 40 1e3 1e10
let tvc = -v(breakc) / v(cmfbin)
alter @vforwardc[acmag] = 0
alter @iinjectc[acmag] = 1
ac dec 40 1e3 1e10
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


def deck(corner, stage, start_up=False, nodeset=""):
    """The stage's loop deck, or with start_up its transient from power-down that saves the final state."""
    boot, mdac, units, load = STAGES[stage]
    bias = " ".join(f"ib{index}" for index in range(1, 9))
    start_up_control = START_UP_CONTROL.format(stop=START_UP, start=START_UP - 20e-9)
    loop_control = LOOP_CONTROL
    parents = "\n".join(f".include {bench.ROOT / 'circuits' / (name + '.spice')}" for name in ("stage_cal", "stage"))
    return f"""arrpipe stage {stage} amplifier loops
.include {corner.header}
.include {corner.netlist}
{parents}
.option num_threads=1{" rshunt=1e12" if start_up else ""}

* SUPPLY AND REFERENCES
vsupply vdd_source 0 {corner.vdd}
rsupply vdd_source vdd 0.2
vvrefp vrefp_source 0 0.97
rvrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 0.17
rvrefn vrefn_source vrefn 5
vvcm vcm_source 0 0.57
rvcm vcm_source vcm 20

* PHASES HELD
* The stage amplifies with a zero decision (dh low, dl high), and its load samples.
vhigh high 0 {corner.vdd}
{bench.pwl_steps("pd", "pd", [5e-9], [corner.vdd, 0]) if start_up else "vpd pd 0 0"}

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

{"" if start_up else DC_LEVELS}
{start_up_control if start_up else nodeset + loop_control}"""


def final_state(raw):
    """Node voltages at the last point of an ASCII raw file, as {node: volts}."""
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError("not an ASCII raw file") from None
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(fields) < 3 for fields in variables):
        raise ValueError("garbled variable list")
    numbers = " ".join(lines[values_at:]).split()
    if not numbers or len(numbers) % (count + 1):
        raise ValueError("values do not fill whole points")
    last = [float(number) for number in numbers[-count:]]
    if not all(math.isfinite(value) for value in last):
        raise ValueError("non-finite value at the last point")
    state = {}
    for (_, name, kind, *_), value in zip(variables, last):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        state[node] = value
    if not state:
        raise ValueError("no node voltage in the raw file")
    return state


def nodeset(state, per_line=12):
    """.nodeset lines for the bench's own nodes and the bias block's.

    Nodes inside the stages are left out: the load stage's boost nodes, for one, have no DC path,
    and seeding them made the stage-2 operating point fail.
    """
    items = [f"v({node})={value:.6g}" for node, value in sorted(state.items())
             if "." not in node or node.startswith("xbias.")]
    return "".join(".nodeset " + " ".join(items[index:index + per_line]) + "\n"
                   for index in range(0, len(items), per_line))


def margins(log):
    """(pm, cm_pm, dm crossing MHz, cm crossing MHz, low-frequency gain dB) from a run's log."""
    found = [line.split() for line in log.splitlines() if line.startswith("margins ")]
    if len(found) != 1:
        raise ValueError(f"expected one margins line, found {len(found)}")
    words = found[0]
    if len(words) != 8 or words[3] != "crossings" or words[6] != "lf_gain":
        raise ValueError(f"garbled margins line: {' '.join(words)}")
    return tuple(float(words[index]) for index in (1, 2, 4, 5, 7))


def run_stage(corner, stage):
    """The loop deck alone, and if it fails or times out, again from a start-up transient.

    Returns the CPU seconds of the runs kept and how the operating point was found.
    """
    work = corner.folder / f"stage{stage}"
    try:
        return bench.run(deck(corner, stage), work, "loop", limit=FIRST_TRY), "direct"
    except SystemExit as failure:
        (work / "direct.txt").write_text(f"{failure}\n")
    cpu = bench.run(deck(corner, stage, start_up=True), work, "start_up")
    state = final_state((work / "final.raw").read_text(errors="replace"))
    cpu += bench.run(deck(corner, stage, nodeset=nodeset(state)), work, "loop")
    return cpu, "from start-up"


def main():
    corner = bench.Corner()
    with ThreadPoolExecutor(max_workers=len(STAGES)) as pool:
        cpu = list(pool.map(lambda stage: run_stage(corner, stage), STAGES))
    for stage, (seconds, how) in zip(STAGES, cpu):
        log = (corner.folder / f"stage{stage}" / "loop.log").read_text(errors="replace")
        pm, cm_pm, dm_mhz, cm_mhz, gain = margins(log)
        fallbacks = log.count("Transient op started")
        print(f"stage {stage}: differential crossing {dm_mhz:.1f} MHz, low-frequency loop gain {gain:.1f} dB, "
              f"common-mode crossing {cm_mhz:.1f} MHz, {seconds:.0f} CPU-s, "
              f"operating point {how}, {fallbacks} of them through the transient fallback")
        print(f"pm_deg = {pm:.2f}")
        print(f"cm_pm_deg = {cm_pm:.2f}")


if __name__ == "__main__":
    main()
