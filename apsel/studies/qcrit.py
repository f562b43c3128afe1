# ----------------------------------------------------------------------------
# qcrit.py    Critical charge of flip-flop storage and clock nodes
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time as timer
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from apsel.characterise import corners as cornerlib, measure, spice
from apsel.characterise.spice import Job, SpiceError
from apsel.studies import setwidth, sizing
from apsel.studies.setwidth import NMOS, PMOS, State

# Search, in whole femtocoulombs
LOW = 1                             # fC, low end that must be shown to hold
HIGH = 1000                         # fC, a node that holds here is reported as holding
RESOLUTION = 1                      # fC, widest final bracket

# Judgement
READY = 0.10                        # every judged node within this share of VDD of its level at the strike
BAND = 0.20                         # a node holds within this share of VDD of its stored level
SETTLE = 1e-9                       # s, last stretch of the window over which the verdict must not change

# Window
# In the study runs of aplv_dffpg and sg13g2_dfrbp_1 at tt and ss, every
# judged node of every trial was within its band of its final level 1.7 ns
# after the strike or sooner, held or upset. Both ends of the least case
# are run again with LONGER times the window.
WINDOW = 6e-9                       # s, from the strike to the end of a run
LONGER = 4

# An ngspice start with the models took about 0.9 CPU s on the extracted
# aplv_dffpg, and a trial about 1.1 s, so a round starts no more processes
# than SHARE trials each would fill.
SHARE = 3

HOLDS = "holds"
UPSET = "upset"

FIGURE = "dffpg_min_fc"             # printed as the qcrit bench's figure qcrit.dffpg_min_fc


class QcritError(Exception):
    """A netlist, a setting or a result that the critical-charge bench can't use."""


# ----------------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Flop:
    """A flip-flop under strike: its ports, fixed inputs, struck and judged nodes, and their levels.

    levels maps each node to its level with CLK low and with CLK high, as
    "Q" (the stored Q), "!Q", "0" or "1". D is always held at !Q.
    """
    name: str
    ports: tuple
    fixed: tuple                    # (port, 0 or 1) of the inputs other than CLK and D
    struck: tuple                   # nodes struck, storage and clock
    judged: tuple                   # nodes that must keep their level, ports included
    held: tuple                     # nets set by .ic before each run
    levels: dict = field(hash=False, compare=False)

    @property
    def inputs(self):
        return ("CLK", "D", *(port for port, _ in self.fixed))


DFFPG = Flop(
    "aplv_dffpg", ("CLK", "D", "Q", "VDD", "VSS"), (),
    struck=("m1", "m2", "dl", "gd", "gdb", "gdp", "c1", "c1b", "s1", "s2", "ckn", "ckp"),
    judged=("m1", "m2", "dl", "gd", "gdb", "gdp", "c1", "c1b", "s1", "s2", "Q"),
    held=("m1", "m2", "dl", "gd", "gdb", "gdp", "c1", "c1b", "s1", "s2"),
    levels={
        # primary latch: follows D (= !Q) through the input stage while CLK is low
        "m1": ("Q", "!Q"), "m2": ("!Q", "Q"), "dl": ("Q", "!Q"), "gd": ("Q", "!Q"), "c1": ("!Q", "Q"),
        "gdb": ("!Q", "Q"), "gdp": ("Q", "!Q"), "c1b": ("Q", "!Q"),
        # secondary latch
        "s1": ("Q", "Q"), "s2": ("!Q", "!Q"), "Q": ("Q", "Q"),
        # local clock
        "ckn": ("1", "0"), "ckp": ("0", "1"),
    })

# The kit's flip-flop, with the net names of its own schematic: net6 and
# net4 are the master latch, net5 and net2 the slave latch.
DFRBP = Flop(
    "sg13g2_dfrbp_1", ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"), (("RESET_B", 1),),
    struck=("net6", "net4", "net5", "net2", "clkneg", "clkpos"),
    judged=("net6", "net4", "net5", "net2", "Q", "Q_N"),
    held=("net6", "net4", "net5", "net2"),
    levels={
        "net6": ("Q", "!Q"), "net4": ("!Q", "Q"),
        "net5": ("Q", "Q"), "net2": ("!Q", "!Q"), "Q": ("Q", "Q"), "Q_N": ("!Q", "!Q"),
        "clkneg": ("1", "0"), "clkpos": ("0", "1"),
    })

FLOPS = {flop.name: flop for flop in (DFFPG, DFRBP)}
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))      # (Q, CLK)


def level(flop, node, q, clk):
    """0 or 1: the level of node with Q stored and CLK at clk."""
    try:
        word = flop.levels[node][clk]
    except KeyError:
        raise QcritError(f"no level of {node} is known for {flop.name}") from None
    found = {"Q": q, "!Q": 1 - q, "0": 0, "1": 1}.get(word)
    if found is None:
        raise QcritError(f"the level {word!r} of {flop.name} {node} is not Q, !Q, 0 or 1")
    return found


def state(flop, q, clk):
    """Input levels and .ic levels of one (Q, CLK) state, D held at !Q."""
    if q not in (0, 1) or clk not in (0, 1):
        raise QcritError(f"the state Q={q!r} CLK={clk!r} is not of 0 and 1")
    inputs = (("CLK", clk), ("D", 1 - q), *flop.fixed)
    return State(inputs, tuple((net, level(flop, net, q, clk)) for net in flop.held))


def described(flop):
    """The flip-flop as the SET bench describes a cell, so its deck writer serves here."""
    return setwidth.Cell(flop.name, flop.ports, flop.inputs, tuple(dict.fromkeys((*flop.struck, *flop.judged))))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    flop: str
    node: str
    q: int
    clk: int
    sense: str

    def __str__(self):
        return f"{self.flop} {self.node} Q={self.q} CLK={self.clk} {self.sense}"


def cases(flop):
    """Every struck node in every state, with the sense that opposes its level."""
    return [Case(flop.name, node, q, clk, NMOS if level(flop, node, q, clk) else PMOS)
            for node in flop.struck for q, clk in STATES]


def check_netlist(netlist, flop):
    """Port order of flop, or an error for a missing port, node or drain of a strike's kind."""
    if not set(flop.held) <= set(flop.judged):
        raise QcritError(f"{flop.name}: a net set before the strike is not judged after it")
    try:
        ports = setwidth.check_netlist(netlist, described(flop))
        kinds = setwidth.drains(netlist, flop.name)
    except setwidth.SetError as problem:
        raise QcritError(str(problem)) from None
    for case in cases(flop):
        if case.sense not in kinds.get(case.node.lower(), ()):
            raise QcritError(f"{flop.name} in {netlist} has no {case.sense} drain on {case.node} to collect "
                             f"the strike of {case}")
    return ports


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Trial:
    case: Case
    charge: int                     # fC
    longer: bool = False            # LONGER times the window

    @property
    def stop(self):
        return setwidth.STRIKE + WINDOW * (LONGER if self.longer else 1)


def data_file(index):
    return f"trial_{index}.txt"


def deck(models, flop, ports, netlist, trials):
    """Every trial in one ngspice process, each from its own state set by .ic."""
    if not trials:
        raise QcritError(f"no trial of {flop.name} to run")
    cell = described(flop)
    strike_cases = [setwidth.Case(flop.name, trial.case.node, state(flop, trial.case.q, trial.case.clk),
                                  trial.case.sense, charge_of(trial.charge)) for trial in trials]
    for trial in trials:
        if trial.case.flop != flop.name:
            raise QcritError(f"the trial {trial.case} is not of {flop.name}")
    strikes = setwidth.strikes_of(cell, strike_cases)
    states = list(dict.fromkeys(case.state for case in strike_cases))
    vectors = [f"v({setwidth.probe(cell, node)})" for node in flop.judged]
    runs = [(setwidth.settings(cell, case.state, models.vdd, strikes, case), trial.stop, data_file(index), vectors)
            for index, (trial, case) in enumerate(zip(trials, strike_cases))]
    defaults = {key: 0.0 for key in runs[0][0]}
    title = f"{flop.name} critical charge, {models.name}"
    lines = setwidth.head(models, title, [netlist], defaults)
    lines += setwidth.circuit(cell, ports, None, models.vdd, states, strikes)
    return "\n".join(lines + setwidth.control(runs, defaults))


def charge_of(femtocoulombs):
    """A charge in whole fC, in C."""
    # Division gives each whole femtocoulomb as its decimal literal
    return femtocoulombs / 1e15


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def verdict(data, flop, case, vdd, stop):
    """HOLDS or UPSET for one trial's waveforms.

    Every judged node must sit within READY of its level at the strike.
    At the end it holds within BAND of that level, and anything else (the
    other rail, or between) is an upset. Over the last SETTLE the verdict
    must not change, or the run has not settled.
    """
    cell = described(flop)
    source = getattr(data, "source", "the waveforms")
    try:
        time = data["time"]
        waves = {node: data[f"v({setwidth.probe(cell, node)})"] for node in flop.judged}
    except SpiceError as problem:
        raise QcritError(f"{source}: {problem}") from None
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise QcritError(f"{source}: the time points do not rise")
    if abs(time[-1] - stop) > measure.SLACK + 1e-6 * stop or time[0] > setwidth.STRIKE:
        raise QcritError(f"{source}: the run spans {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    wanted = {node: level(flop, node, case.q, case.clk) * vdd for node in flop.judged}

    # before the strike
    before = np.flatnonzero(time <= setwidth.STRIKE)
    if before.size == 0:
        raise QcritError(f"{source}: no time point before the strike")
    for node, wave in waves.items():
        at = float(wave[before[-1]])
        if abs(at - wanted[node]) > READY * vdd:
            raise QcritError(f"{source} ({case}): {node} at {at:.4g} V at the strike, not within {READY:.0%} "
                             f"of {wanted[node]:.4g} V, so the state was not set")

    # last stretch
    late = time >= stop - SETTLE
    held = np.all([np.abs(wave[late] - wanted[node]) <= BAND * vdd for node, wave in waves.items()], axis=0)
    if held.size == 0:
        raise QcritError(f"{source}: no time point in the last {SETTLE * 1e9:.3g} ns")
    if np.all(held):
        return HOLDS
    if not np.any(held):
        return UPSET
    moved = [node for node, wave in waves.items()
             if len({bool(abs(value - wanted[node]) <= BAND * vdd) for value in wave[late]}) > 1]
    raise QcritError(f"{source} ({case}): not settled, {', '.join(moved)} still crossing the {BAND:.0%} band "
                     f"in the last {SETTLE * 1e9:.3g} ns")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@dataclass
class Search:
    """Bisection on the charge of one case: the largest charge shown to hold, the least shown to upset."""
    case: Case
    low: int = None                 # fC, shown to hold
    high: int = None                # fC, shown to upset
    trail: list = field(default_factory=list)      # (fC, verdict) in the order run

    @property
    def holding(self):
        """Holds at HIGH."""
        return self.low == HIGH

    @property
    def done(self):
        if self.holding:
            return True
        return self.low is not None and self.high is not None and self.high - self.low <= RESOLUTION

    def next(self):
        """The charge of the next trial, in fC; None once decided."""
        if self.done:
            return None
        if self.high is None:
            return HIGH
        floor = LOW if self.low is None else self.low
        if self.high - floor <= RESOLUTION:
            return LOW
        if self.high > 2 * floor:
            middle = round(math.sqrt(self.high * floor))
        else:
            middle = (self.high + floor) // 2
        return min(max(middle, floor + 1), self.high - 1)

    def record(self, charge, outcome):
        if charge != self.next():
            raise QcritError(f"{self.case}: a trial at {charge} fC where the search wants {self.next()} fC")
        self.trail.append((charge, outcome))
        if outcome == HOLDS:
            self.low = charge
        elif outcome == UPSET:
            if charge == LOW:
                raise QcritError(f"{self.case}: upsets at the low end, {LOW} fC, so no holding end is shown")
            self.high = charge
        else:
            raise QcritError(f"{self.case}: a trial at {charge} fC gave {outcome!r}")


@dataclass
class Least:
    search: Search                  # the case that sets the figure
    figure: int                     # fC, its largest charge shown to hold
    searches: list


def least(searches):
    """The search with the smallest charge shown to hold; a holding node counts as HIGH."""
    searches = list(searches)
    if not searches:
        raise QcritError("no search ran, so there is no least critical charge")
    undecided = [str(search.case) for search in searches if not search.done]
    if undecided:
        raise QcritError(f"undecided searches: {'; '.join(undecided)}")
    worst = min(searches, key=lambda search: search.low)
    return Least(worst, worst.low, searches)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def batches(trials, count):
    """trials dealt into at most count nearly equal lists, no more lists than SHARE trials each would fill."""
    count = max(1, min(count, math.ceil(len(trials) / SHARE)))
    return [trials[k::count] for k in range(count)]


def run_trials(models, flop, ports, netlist, trials, folder, workers, cpu):
    """Verdict of each trial, over at most workers ngspice processes."""
    jobs = []
    for index, batch in enumerate(batches(trials, workers)):
        text = deck(models, flop, ports, netlist, batch)
        weight = sum(trial.stop for trial in batch)
        jobs.append((batch, Job(f"qcrit_{models.name}_{flop.name}_{index}", Path(folder) / f"batch_{index}", text,
                                [data_file(k) for k in range(len(batch))], weight=weight)))
    used = {}
    outputs = spice.run_all([job for _, job in jobs], workers, used)
    cpu.append(sum(used.values()))
    found = {}
    for batch, job in jobs:
        for index, trial in enumerate(batch):
            data = outputs[job.name].get(data_file(index))
            if data is None:
                raise QcritError(f"{job.name} wrote no data for {trial.case} at {trial.charge} fC")
            found[trial] = verdict(data, flop, trial.case, models.vdd, trial.stop)
    return found


@dataclass
class Study:
    flop: str
    corner: str
    least: Least
    check: tuple                    # (fC, verdict) of the longer runs
    rounds: int
    cpu: float                      # s, ngspice processes


def study(source, flop, netlist, folder, vdd=None, library=None, workers=None, chosen=None, label=None):
    """Critical charge of every case of flop, bisected round by round over the cores.

    source is a kit corner or a model header file with vdd, and label
    names the corner in reports where the header's name would not. chosen
    limits the cases; by default every node in every state.
    """
    flop = FLOPS[flop] if isinstance(flop, str) else flop
    try:
        models = setwidth.models(source, vdd, library)
    except setwidth.SetError as problem:
        raise QcritError(str(problem)) from None
    netlist = Path(netlist)
    ports = check_netlist(netlist, flop)
    workers = workers or spice.cores()
    searches = [Search(case) for case in (chosen or cases(flop))]
    folder, cpu, rounds = Path(folder), [], 0

    # rounds of one trial per open search
    while True:
        wanted = [(search, search.next()) for search in searches if not search.done]
        if not wanted:
            break
        rounds += 1
        trials = [Trial(search.case, charge) for search, charge in wanted]
        verdicts = run_trials(models, flop, ports, netlist, trials, folder / f"round_{rounds}", workers, cpu)
        for (search, charge), trial in zip(wanted, trials):
            search.record(charge, verdicts[trial])
    found = least(searches)

    # both ends of the least case again, over a longer window
    worst = found.search
    points = [worst.low] if worst.holding else [worst.low, worst.high]
    trials = [Trial(worst.case, charge, longer=True) for charge in points]
    verdicts = run_trials(models, flop, ports, netlist, trials, folder / "longer", workers, cpu)
    check = tuple((trial.charge, verdicts[trial]) for trial in trials)
    expected = (HOLDS,) if worst.holding else (HOLDS, UPSET)
    if tuple(outcome for _, outcome in check) != expected:
        shown = ", ".join(f"{charge} fC {outcome}" for charge, outcome in check)
        raise QcritError(f"{worst.case}: over a window {LONGER} times longer the ends read {shown}, "
                         f"not {' and '.join(expected)}")
    return Study(flop.name, label or models.name, found, check, rounds, sum(cpu))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table(found):
    """One line per case: node, state, sense, largest charge held and least charge that upsets."""
    lines = [f"{'cell':<15} {'corner':<6} {'node':<7} {'Q':>2} {'CLK':>4} {'sense':<5} {'holds fC':>9} "
             f"{'upsets fC':>10} {'trials':>6}"]
    for search in found.least.searches:
        case = search.case
        holds = f">= {HIGH}" if search.holding else str(search.low)
        upsets = "-" if search.holding else str(search.high)
        lines.append(f"{case.flop:<15} {found.corner:<6} {case.node:<7} {case.q:>2} {case.clk:>4} {case.sense:<5} "
                     f"{holds:>9} {upsets:>10} {len(search.trail):>6}")
    return lines


def summary(found):
    worst = found.least.search
    if worst.holding:
        return f"least: every node of {found.flop} holds at {HIGH} fC at {found.corner}"
    return f"least: {worst.case} at {found.corner}, holds {worst.low} fC, upsets at {worst.high} fC"


def bench(args):
    """The qcrit_dffpg bench that signoff runs at each corner on the extracted aplv_dffpg."""
    try:
        if not args.header or not Path(args.header).is_file():
            raise QcritError(f"no model header: {args.header}")
        if not args.netlist or not Path(args.netlist).is_file():
            raise QcritError(f"no netlist of {DFFPG.name}: {args.netlist}")
        if not args.corner:
            raise QcritError("no corner label (SIGNOFF_CORNER or --corner)")
        try:
            vdd = float(args.vdd)
        except (TypeError, ValueError):
            raise QcritError(f"no supply voltage (SIGNOFF_VDD or --vdd): {args.vdd!r}") from None
        if not (math.isfinite(vdd) and vdd > 0):
            raise QcritError(f"the supply {args.vdd!r} V is not positive")
        began = timer.perf_counter()
        found = study(args.header, DFFPG, args.netlist, Path(args.work) / "qcrit", vdd=vdd, workers=args.workers,
                      label=args.corner)
        wall = timer.perf_counter() - began
    except (QcritError, SpiceError, OSError) as problem:
        print(f"apsel.studies.qcrit: {problem}", file=sys.stderr)
        return 1
    for line in table(found):
        print(f"* {line}")
    print("* longer window: " + ", ".join(f"{charge} fC {outcome}" for charge, outcome in found.check))
    print(f"* {found.rounds} rounds, {found.cpu:.1f} CPU s in ngspice, {wall:.1f} s")
    print(f"* {summary(found)}")
    print(f"{FIGURE} = {found.least.figure}")
    return 0


def lengths(text):
    """A pass-pair length setting 'NMOS,PMOS' in um."""
    try:
        nmos, pmos = (float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a pass-pair setting is 'NMOS,PMOS' in um, not {text!r}") from None
    return nmos, pmos


def tables(args):
    """Tables of both flip-flops at the kit's corners, outside signoff.

    With lengths, aplv_dffpg runs on copies of its extracted netlist with
    the pass pair's lengths changed, as the sizing study makes them.
    """
    try:
        known = cornerlib.load()
        corners = [known[name] for name in args.corner]
    except KeyError as problem:
        print(f"apsel.studies.qcrit: no corner {problem}", file=sys.stderr)
        return 1
    except cornerlib.CornerError as problem:
        print(f"apsel.studies.qcrit: {problem}", file=sys.stderr)
        return 1
    for name in args.cells:
        flop = FLOPS[name]
        drawn = Path(args.netlists) / f"{name}.spice"
        for setting in (args.lengths if name == DFFPG.name and args.lengths else [None]):
            if setting is None:
                label, folder = name, Path(args.work) / name / "drawn"
            else:
                label = f"{name} MN7 {setting[0]:g} um, MP7 {setting[1]:g} um"
                folder = Path(args.work) / name / f"pass_{setting[0]:g}_{setting[1]:g}"
            for corner in corners:
                try:
                    netlist = drawn if setting is None else sizing.with_lengths(drawn, folder / f"{name}.spice",
                                                                                *setting)
                    chosen = [case for case in cases(flop) if not args.nodes or case.node in args.nodes]
                    if not chosen:
                        raise QcritError(f"{name} has no struck node among {' '.join(args.nodes)}")
                    found = study(corner, flop, netlist, folder / corner.name, workers=args.workers, chosen=chosen)
                except (QcritError, sizing.SizingError, SpiceError, cornerlib.CornerError, OSError) as problem:
                    print(f"apsel.studies.qcrit: {problem}", file=sys.stderr)
                    return 1
                print(f"{label}, {corner.name}")
                print("\n".join(table(found)))
                print(f"{label} {corner.name}: {summary(found)}; longer window "
                      + ", ".join(f"{charge} fC {outcome}" for charge, outcome in found.check)
                      + f"; {found.rounds} rounds, {found.cpu:.1f} CPU s\n", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.qcrit",
                                     description="Critical charge of flip-flop storage and clock nodes: the "
                                                 "qcrit_dffpg bench, or with --study the tables of both cells")
    parser.add_argument("--study", action="store_true", help="tables at the kit's corners, outside signoff")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at a time")
    bench_options = parser.add_argument_group("bench")
    bench_options.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                               help="model header ($SIGNOFF_HEADER)")
    bench_options.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted aplv_dffpg")
    bench_options.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply, V ($SIGNOFF_VDD)")
    study_options = parser.add_argument_group("study")
    study_options.add_argument("--corner", nargs="+", default=None,
                               help="corner label of the bench ($SIGNOFF_CORNER), or the study's kit corners")
    study_options.add_argument("--cells", nargs="+", default=list(FLOPS), choices=list(FLOPS))
    study_options.add_argument("--nodes", nargs="+", help="struck nodes, by default every one")
    study_options.add_argument("--lengths", nargs="+", type=lengths,
                               help="pass-pair lengths of aplv_dffpg, e.g. 0.13,0.13 0.74,0.195")
    study_options.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice")
    parser.add_argument("--work", default=None, help="run folders")
    args = parser.parse_args(argv)
    if args.study:
        args.corner = args.corner or ["tt", "ss"]
        args.work = args.work or "build/studies/qcrit"
        return tables(args)
    if args.corner is None:
        args.corner = os.environ.get("SIGNOFF_CORNER")
    elif len(args.corner) == 1:
        args.corner = args.corner[0]
    else:
        parser.error("the bench runs at one corner")
    args.work = args.work or os.environ.get("SIGNOFF_DIR", "build/qcrit")
    return bench(args)


if __name__ == "__main__":
    sys.exit(main())
