"""Deck parts and the ngspice run shared by the converter benches."""

import fcntl
import hashlib
import os
import pathlib
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import levels

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARENTS = ["stage1", "stage_cal", "stage", "flash", "arrpipe"]
EDGE = 300e-12              # CLK and logic edges at the pins
WORKERS = 4                 # ngspice runs of one bench at once, beside signoff's own workers
SHARED = ROOT / "build" / "shared_runs"     # stage runs that several benches at one corner need


class Corner:
    """The signoff corner a command bench runs at, from its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set") from None
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed.strip() else 1
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")


def includes(corner, klu=True):
    """Models, cells and parents. Converter runs take looser tolerances (see the design notes).

    A 1 Tohm shunt from every node to ground gives the capacitor-only nodes a DC path: without it the
    whole converter has no operating point at slow_cold (as the settle deck). The stage decks use the
    default solver, because with KLU and the shunt the stage-2 deck stopped on a singular matrix.
    """
    solver = " klu" if klu else ""
    lines = [f".include {corner.header}", f".option reltol=1e-3{solver} rshunt=1e12", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    return "\n".join(lines)


def supplies(vdd):
    """Supply and references through their source impedances."""
    return f"""
* SUPPLY AND REFERENCES
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vvrefp vrefp_source 0 {levels.VREFP}
rvrefp vrefp_source vrefp 5
vvrefn vrefn_source 0 {levels.VREFN}
rvrefn vrefn_source vrefn 5
vvcm vcm_source 0 {levels.VCM}
rvcm vcm_source vcm 20
"""


def decoupling():
    """The macro's own decoupling, for decks that hold a stage without the top level."""
    return """
* DECOUPLING
xdrp vrefp 0 cap_cmim w=60u l=60u m=4
xdrn vrefn 0 cap_cmim w=60u l=60u m=4
xdcm vcm 0 cap_cmim w=60u l=60u m=2
xdvd vdd 0 cap_cmim w=60u l=60u m=8
"""


def clock_edges(start, periods, seed, jitter=2e-12, period=levels.PERIOD):
    """Rising and falling CLK edges with Gaussian jitter (seeded), in time order."""
    generator = np.random.default_rng(seed)
    nominal = start + np.arange(2 * periods) * period / 2
    return nominal + generator.normal(0, jitter, nominal.size)


def pwl_clock(name, node, edges, vdd):
    """PWL of a clock whose first edge rises; it stays low after its last edge."""
    points = ["0 0"]
    level = 0.0
    for edge in edges:
        new = vdd if level == 0 else 0.0
        points.append(f"{edge - EDGE / 2:.10e} {level:g}")
        points.append(f"{edge + EDGE / 2:.10e} {new:g}")
        level = new
    body = "\n+ ".join(points)
    return f"v{name} {node}_source 0 pwl(\n+ {body})\nr{name} {node}_source {node} 50\n"


def pwl_steps(name, node, times, values, rise=EDGE, resistance=50):
    """PWL of a level that steps at the given times."""
    points = [f"0 {values[0]:g}"]
    for time, before, after in zip(times, values[:-1], values[1:]):
        points.append(f"{time:.10e} {before:g}")
        points.append(f"{time + rise:.10e} {after:g}")
    body = "\n+ ".join(points)
    return f"v{name} {node}_source 0 pwl(\n+ {body})\nr{name} {node}_source {node} {resistance}\n"


def power_up(vdd):
    """PD high at the operating point and released at 5 ns.

    With every phase gated and the bias off, the operating point converges with KLU, which
    factors the whole converter's matrix about ten times faster than the default solver.
    """
    return pwl_steps("pd", "pd", [5e-9], [vdd, 0])


def run(deck_text, folder, name, limit=None):
    """Run one ngspice deck in batch; fails on an error, a missing output or after `limit` seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(limit, process.kill) if limit else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            raise
        finally:
            if timer:
                timer.cancel()
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {returncode}"
        raise SystemExit(f"{name}: ngspice failed ({detail}); see {log}")
    return cpu


def content_key(deck_text):
    """Hash of what ngspice reads: each .include line is replaced by the file's lines, comments dropped.

    Benches at one corner write the same deck into different run folders, with the same models and
    cells under different paths; their keys agree.
    """
    digest = hashlib.sha256()
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = pathlib.Path(words[1].strip('"'))
            if not path.is_file():
                raise SystemExit(f"{path} is missing")
            line = "\n".join(text for text in path.read_text().splitlines() if not text.lstrip().startswith("*"))
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:32]


def run_shared(deck_text, folder, name, store=None):
    """run(), or a copy of the same deck's finished run when another bench made it first.

    A lock on the deck's key makes a second bench wait for the first run rather than repeat it.
    Returns the CPU seconds spent here (0 for a copy).
    """
    store = pathlib.Path(store or SHARED)
    store.mkdir(parents=True, exist_ok=True)
    key = content_key(deck_text)
    folder = pathlib.Path(folder)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        finished = store / key
        if finished.is_dir():
            shutil.copytree(finished, folder, dirs_exist_ok=True)
            (folder / "shared.txt").write_text(f"copied from {finished}\n")
            return 0.0
        cpu = run(deck_text, folder, name)
        partial = store / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        shutil.copytree(folder, partial)
        partial.rename(finished)
        return cpu


def run_all(runs, workers=WORKERS):
    """Run (folder, deck, name[, shared]) jobs, at most `workers` at a time, in the order given.

    A job marked shared goes through run_shared. Returns the CPU seconds of each.
    """
    def one(job):
        folder, text, name, *shared = job
        return (run_shared if shared and shared[0] else run)(text, folder, name)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, runs))
