# ----------------------------------------------------------------------------
# spice.py    ngspice decks, runs and their output files
# ----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from apsel.characterise import corners as cornerlib

# Lines of an ngspice log that void a run
ERROR = re.compile(r"\b(error|fatal)\b|simulation interrupted|timestep too small|aborted|unable to find"
                   r"|non-existent node", re.I)
OPTIONS = "method=gear reltol=1e-4 seed=1"


class SpiceError(Exception):
    """An ngspice run that failed, or output that can't be read."""


@dataclass
class Job:
    """One ngspice process: a deck, the data files that it must write and its text files."""
    name: str
    folder: Path
    deck: str
    outputs: list = field(default_factory=list)
    texts: list = field(default_factory=list)
    weight: float = 1.0      # expected run time, to hand the longest out first


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def subckt_ports(netlist, cell):
    """Port order of cell in an extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"the extracted netlist {netlist} is missing; run 'signoff extract' first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise SpiceError(f"{netlist} has no subcircuit {cell}")


def statements(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        # Inline comments open with ';', or with '$' after white space
        line = re.sub(r"(;|\s\$(\s|$)).*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt_nets(netlist, cell):
    """Nets of a subcircuit in lower case: its ports and every word of its element lines past the name."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"the netlist {netlist} is missing")
    body, nets = False, set()
    for line in statements(netlist.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            body = True
            nets |= {w.lower() for w in words[2:] if "=" not in w}
        elif body and words[0].lower() == ".ends":
            return nets
        elif body and not words[0].startswith("."):
            nets |= {w.lower() for w in words[1:] if "=" not in w}
    raise SpiceError(f"{netlist} has no complete subcircuit {cell}")


def header(title, corner, netlist, library, params=None):
    """Title, models, corner and the cell's netlist."""
    params = {"vdd": corner.vdd, **(params or {})}
    values = " ".join(f"{key}={number(value)}" for key, value in params.items())
    return "\n".join([
        f"* {title}",
        f'.lib "{library}" {corner.section}',
        f".temp {number(corner.temp)}",
        f".option {OPTIONS}",
        f".param {values}",
        f'.include "{Path(netlist).resolve()}"',
    ])


def header_file(title, models, netlist, params):
    """Title, a model header file as signoff gives a bench, options and the cell's netlist.

    The header carries its own seed, which may draw a mismatch sample, so the
    options leave it out.
    """
    options = " ".join(word for word in OPTIONS.split() if not word.startswith("seed="))
    values = " ".join(f"{key}={number(value)}" for key, value in params.items())
    return "\n".join([
        f"* {title}",
        f'.include "{Path(models).resolve()}"',
        f".option {options}",
        f".param {values}",
        f'.include "{Path(netlist).resolve()}"',
    ])


def number(value):
    return f"{float(value):.6g}"


def spiceinit(osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(job, osdi=None):
    """Run one job in its own folder; returns {output file: {vector: array}}."""
    if osdi is None:
        osdi = cornerlib.models()[1]
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in [*job.outputs, *job.texts]:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    (folder / "deck.sp").write_text(job.deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(done.stdout)
    problems = errors(done.stdout)
    if done.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit {done.returncode}"
        raise SpiceError(f"{job.name}: ngspice failed ({detail}); see {folder / 'run.log'}")
    found = {name: read(folder / name) for name in job.outputs}
    for name in job.texts:
        if not (folder / name).is_file():
            raise SpiceError(f"ngspice wrote no {name} in {folder}")
        found[name] = (folder / name).read_text()
    return found


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


class Vectors(dict):
    """Vectors of one data file; a missing name is an error, not a KeyError."""

    def __init__(self, source, items):
        super().__init__(items)
        self.source = source

    def __missing__(self, key):
        raise SpiceError(f"{self.source} has no vector {key}")


def read(path):
    """A wrdata file with vector names: {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name} in {path.parent}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SpiceError(f"{path} holds no data")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise SpiceError(f"{path} holds a value that is not a number") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise SpiceError(f"{path}: rows and vector names disagree")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a value that is not finite")
    return Vectors(path, {name.lower(): data[:, at] for at, name in enumerate(names)})


def timed(job, osdi):
    """Outputs of one run and the CPU seconds of its ngspice process."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    outputs = run(job, osdi)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return outputs, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run_all(jobs, workers=None, cpu=None):
    """Every job over a process pool; {job name: outputs}, or the first failure.

    Longest jobs are handed out first. Where cpu is a dict it receives the
    CPU seconds of each job by name.
    """
    from concurrent.futures import ProcessPoolExecutor

    if not jobs:
        return {}
    osdi = cornerlib.models()[1]
    workers = max(1, min(len(jobs), workers or cores()))
    ranked = sorted(jobs, key=lambda job: -job.weight)
    if workers == 1:
        done = {job.name: timed(job, osdi) for job in ranked}
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = {job.name: pool.submit(timed, job, osdi) for job in ranked}
            done = {name: future.result() for name, future in futures.items()}
    if cpu is not None:
        cpu.update({name: seconds for name, (_, seconds) in done.items()})
    return {job.name: done[job.name][0] for job in jobs}


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1
