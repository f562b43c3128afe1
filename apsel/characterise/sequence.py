# ----------------------------------------------------------------------------
# sequence.py    Input sequences, swept edges and bisection decks
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from apsel.characterise import combinational, measure
from apsel.characterise.spice import Job, SpiceError, header, header_file, number, subckt_nets, subckt_ports

# Sequences bound the truncation error more tightly than the step, so the
# long quiet stretches between their edges cost little. Against a 0.25 ps
# largest step this moved no CLK to Q delay of aplv_dffpg at tt by more than
# 0.3 ps and no slew by more than 0.5 ps. Setup boundaries moved by up to
# 1.2 ps between a 20 ps and a 50 ps largest step, inside the 2 ps or more
# that signoff adds before it judges a constraint.
OPTIONS = "trtol=0.3"
STEP = 10e-12                # s, largest time step of a measured trial
SWEEP_STEP = 100e-12         # s, largest time step of a swept trial, outside its guides

# A swept trial of aplv_dffpg is decided by a slow race between a write
# through the pass pair and the clock edge, and the boundary moves with the
# step: at tt one setup boundary read 271 ps with a 50 ps largest step,
# 282 ps with 10 ps and 290 to 291 ps with 0.5 ps. Breakpoints every 20 ps
# from the swept edge and across the clock edge gave the 0.5 ps answer at
# about a tenth of its CPU time, so each swept trial carries guides,
# sources with a corner every GUIDE_STEP or less over its decisive edges.
# With them the setup table at tt moved by 0.4 ps at most between a 50 ps
# and a 100 ps largest step elsewhere.
GUIDE_STEP = 20e-12          # s, corner spacing of a guide at most
GUIDE_BEFORE = 50e-12        # s, a guide opens this far ahead of its edge
GUIDES = 2                   # guide sources on every bench

# A value counts as captured within this share of VDD of its rail
CAPTURED = 0.1

# Checks after each bisection, as signoff makes them
ABOVE = 2e-12                # s, above the value: must still work
SHORT_SHARE = 0.3            # short of the value by this share of it
SHORT_LEAST = 2e-12          # s, or at least this: must fail
MOST_STEPS = 40

# Unused edge slots lie past the end of a run, this far apart
SPARE = 1e-9
SPARE_RAMP = 1e-12

FOUND = "found.txt"


class BisectionError(measure.MeasureError):
    """A bisection that does not bracket, does not settle or fails its checks."""


@dataclass(frozen=True)
class Edge:
    at: float                # s, crossing of 50 % of the supply
    ramp: float              # s, rail to rail
    swept: int = 0           # 1 or -1: moves with the swept gap, in that sense


@dataclass(frozen=True)
class Guide:
    """Dense breakpoints from just ahead of one edge of a trial on."""
    pin: str
    edge: int                # index into the pin's edges
    length: float            # s, from GUIDE_BEFORE ahead of the edge's start


@dataclass
class Trial:
    name: str
    start: dict              # input pin: level at the operating point
    edges: dict              # input pin: [Edge], each turning the pin over
    load: float              # F on every output
    stop: float              # s
    step: float              # s, largest time step
    windows: dict = field(default_factory=dict)   # label: (start, stop) in s
    guides: tuple = ()       # Guide of each decisive edge, GUIDES at most


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

class Bench:
    """The cell with a source of fixed edge slots on each input and a load on each output.

    Every edge of a source is a parameter set (time, ramp, sweep sense), so
    that one ngspice process runs many sequences with alterparam and reset.
    """

    def __init__(self, cell, corner, netlist, library_path, slots, title, models=None):
        self.cell, self.corner, self.netlist = cell, corner, Path(netlist)
        self.library_path, self.slots, self.title = library_path, dict(slots), title
        self.models = models     # a model header file, as signoff gives a bench, in place of the kit library
        self.ports = subckt_ports(netlist, cell.name)
        self.corners = 0     # of each guide; none until guided trials are set
        for pin in cell.inputs:
            if self.slots.get(pin, 0) < 1:
                raise SpiceError(f"{title}: input {pin} has no edge slot")

    def sources(self):
        out = {}
        for pin in self.cell.inputs:
            p = pin.lower()
            levels = [f"{{{p}_a}}", f"{{vdd-{p}_a}}"]
            points = ["0", levels[0]]
            for k in range(1, self.slots[pin] + 1):
                at = f"{p}_t{k}+{p}_g{k}*gap"
                points += [f"{{{at}-{p}_r{k}/2}}", levels[(k - 1) % 2], f"{{{at}+{p}_r{k}/2}}", levels[k % 2]]
            out[pin] = "pwl(" + " ".join(points) + ")"
        return out

    def guide(self, trials):
        """Size the guides for every trial that the bench will run."""
        longest = max((g.length for trial in trials for g in trial.guides), default=0.0)
        self.corners = self.guide_count(longest) if longest else 0

    def guide_sources(self):
        """Zero-volt sources whose corners are breakpoints, each on a load of its own.

        A guide uses its first g_n corners and parks the rest past the run,
        so a short window costs no more than its own corners.
        """
        lines = []
        for k in range(GUIDES if self.corners else 0):
            points = ["0", "0"]
            for j in range(self.corners + 1):
                points += [f"{{g{k}_t+g{k}_g*gap+({j} <= g{k}_n ? {j}*g{k}_s : g{k}_far+{j}*{number(SPARE_RAMP)})}}", "0"]
            lines += [f"vguide{k} guide{k} 0 pwl(" + " ".join(points) + ")", f"rguide{k} guide{k} 0 1meg"]
        return lines

    @staticmethod
    def guide_count(length):
        return int(np.ceil(round(length / GUIDE_STEP, 6)))

    def guide_settings(self, trial):
        if len(trial.guides) > (GUIDES if self.corners else 0):
            raise SpiceError(f"{trial.name}: {len(trial.guides)} guides, the bench has "
                             f"{GUIDES if self.corners else 0}")
        out = {}
        for k in range(GUIDES if self.corners else 0):
            if k < len(trial.guides):
                guide = trial.guides[k]
                edge = trial.edges[guide.pin][guide.edge]
                count = self.guide_count(guide.length)
                if count > self.corners or guide.length <= 0:
                    raise SpiceError(f"{trial.name}: guide {k} is {guide.length * 1e9:.4g} ns long, which the "
                                     f"{self.corners} corners of the bench do not cover")
                out.update({f"g{k}_t": edge.at - edge.ramp / 2 - GUIDE_BEFORE, f"g{k}_g": edge.swept,
                            f"g{k}_s": guide.length / count, f"g{k}_n": count, f"g{k}_far": 2 * trial.stop})
            else:
                out.update({f"g{k}_t": 2 * trial.stop + SPARE, f"g{k}_g": 0, f"g{k}_s": SPARE_RAMP, f"g{k}_n": 0,
                            f"g{k}_far": 2 * trial.stop})
        return out

    def settings(self, trial):
        """Parameter values of one trial, with the swept gap at 0."""
        out = {"cl": trial.load, "gap": 0.0, **self.guide_settings(trial)}
        for pin in self.cell.inputs:
            p, edges = pin.lower(), trial.edges.get(pin, [])
            if len(edges) > self.slots[pin]:
                raise SpiceError(f"{trial.name}: {len(edges)} edges on {pin}, the bench has {self.slots[pin]}")
            out[f"{p}_a"] = trial.start[pin] * self.corner.vdd
            for k in range(1, self.slots[pin] + 1):
                if k <= len(edges):
                    edge = edges[k - 1]
                    out.update({f"{p}_t{k}": edge.at, f"{p}_r{k}": edge.ramp, f"{p}_g{k}": edge.swept})
                else:
                    out.update({f"{p}_t{k}": 2 * trial.stop + k * SPARE, f"{p}_r{k}": SPARE_RAMP, f"{p}_g{k}": 0})
        return out

    def head(self, first, options=None):
        if self.models:
            lines = [header_file(self.title, self.models, self.netlist, {"vdd": self.corner.vdd, **self.settings(first)})]
        else:
            lines = [header(self.title, self.corner, self.netlist, self.library_path, self.settings(first))]
        if options:
            lines.append(f".option {options}")
        lines += combinational.circuit(self.cell, self.ports, self.sources())
        return lines + self.guide_sources()

    def vectors(self):
        pins = [*self.cell.inputs, *self.cell.outputs]
        return " ".join([f"v({p.lower()})" for p in pins] + ["i(vvdd)"] + [f"i(v{p.lower()})" for p in self.cell.inputs])


def ordered(trial, gaps=(0.0,)):
    """Error unless every source's edges, and every guide, lie in order within the run at each swept gap."""
    for guide in trial.guides:
        edge = trial.edges[guide.pin][guide.edge]
        for gap in gaps:
            start = edge.at + edge.swept * gap - edge.ramp / 2 - GUIDE_BEFORE
            if start <= 0 or start + guide.length >= trial.stop:
                raise SpiceError(f"{trial.name}: the guide on edge {guide.edge} of {guide.pin} leaves the run at a "
                                 f"gap of {gap * 1e12:.4g} ps")
    for pin, edges in trial.edges.items():
        for gap in gaps:
            end = 0.0
            for edge in edges:
                start = edge.at + edge.swept * gap - edge.ramp / 2
                if start <= end:
                    raise SpiceError(f"{trial.name}: the edges of {pin} overlap or start before 0 s at a gap of "
                                     f"{gap * 1e12:.4g} ps")
                end = start + edge.ramp
            if end >= trial.stop:
                raise SpiceError(f"{trial.name}: the last edge of {pin} ends after the run at a gap of "
                                 f"{gap * 1e12:.4g} ps")


def changes(previous, settings):
    return [f"alterparam {key}={number(value)}" for key, value in settings.items()
            if previous is None or previous.get(key) != value]


# ----------------------------------------------------------------------------
# Trials with their waveforms
# ----------------------------------------------------------------------------

def trials_job(name, folder, bench, trials, weight=1.0):
    """Every trial in one ngspice process, each written to its own data file."""
    for trial in trials:
        ordered(trial)
    lines = bench.head(trials[0], OPTIONS) + [".control"]
    previous = None
    for trial in trials:
        settings = bench.settings(trial)
        lines += changes(previous, settings)
        previous = settings
        lines += ["reset", f"tran {number(trial.step)} {number(trial.stop)} 0 {number(trial.step)}",
                  f"wrdata {trial.name}.txt {bench.vectors()}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return Job(name, Path(folder), "\n".join(lines), [f"{t.name}.txt" for t in trials], [], weight)


def window_figures(wave, trial, label, pin, vdd, leaking=None):
    """Supply energy beyond leakage, and the charge that pin's source gives, over one window.

    leaking is the mean leakage current over the window, A; without it, the
    mean of the supply current at the window's two ends.
    """
    start, stop = trial.windows[label]
    time, supply = wave["time"], -wave["i(vvdd)"]
    if leaking is None:
        leaking = (measure.value_at(time, supply, start) + measure.value_at(time, supply, stop)) / 2
    energy = measure.internal_energy(measure.charge(time, supply, start, stop), vdd, leaking, stop - start, 0.0, False)
    given = measure.charge(time, -wave[f"i(v{pin.lower()})"], start, stop)
    return energy, given


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

@dataclass
class Sweep:
    label: str
    trial: Trial             # its swept edges move with the gap
    low: float               # s, first bracket
    high: float
    output: str              # pin that shows the stored value
    level: int               # value that passes
    before: float            # s, a time when the output still shows the other value
    floor: bool = False      # the low end is a least value, not a bracket end
    guess: float = 0.0       # s, first half-width about the run's last value; 0 for the whole range
    cell: str = ""           # name, for messages
    latch: tuple = ()        # nets that must end every trial at a rail


def short_of(value):
    return value - max(SHORT_SHARE * abs(value), SHORT_LEAST)


def sweep_gaps(sweep):
    """Every gap that a sweep may run, for the edge order check."""
    lowest = sweep.low if sweep.floor else short_of(sweep.low)
    return (lowest, sweep.high + ABOVE)


def node(cell, net):
    """ngspice node of a pin of the cell, or of a net inside the bench's instance."""
    return net.lower() if net in (*cell.inputs, *cell.outputs) else f"xdut.{net.lower()}"


def latch_ends(sweep, cell):
    """Control lines that keep the last value of each latch net, and the words that echo them."""
    lines = []
    for k, net in enumerate(sweep.latch):
        vector = f"v({node(cell, net)})"
        lines.append(f"let latch_{k} = {vector}[length({vector}) - 1]")
    return lines, "".join(f" $&latch_{k}" for k in range(len(sweep.latch)))


# Comparisons are written gt, lt and eq, since in a let '>' redirects the
# output to a file and leaves the left side unchanged.
def _judge(sweep, vdd):
    out = sweep.output.lower()
    test = f"gt {number((1 - CAPTURED) * vdd)}" if sweep.level else f"lt {number(CAPTURED * vdd)}"
    return [f"meas tran q_from find v({out}) at={number(sweep.before)}",
            f"let q_end = v({out})[length(v({out})) - 1]",
            f"let good = q_end {test}"]


def _run(sweep, kind, bench):
    ends, words = latch_ends(sweep, bench.cell)
    return ["alterparam gap = $&gap", "reset",
            f"tran {number(SWEEP_STEP)} {number(sweep.trial.stop)} 0 {number(SWEEP_STEP)}",
            *_judge(sweep, bench.corner.vdd), *ends,
            f'echo "{sweep.label} {kind} $&gap $&q_from $&q_end{words}" >> {FOUND}']


def bisection(sweep, bench, resolution):
    """Control lines that bisect one sweep and then check its value.

    A sweep with a guess starts from the last value of the run, guess to
    either side, and widens that bracket fourfold at a time, never past the
    sweep's own low and high ends. Every trial echoes the last value of
    each latch net.
    """
    low, high = number(sweep.low), number(sweep.high)
    lines = [f"* {sweep.label}", *changes(None, {k: v for k, v in bench.settings(sweep.trial).items() if k != "gap"}),
             "let bracketed = 0"]
    if sweep.guess:
        lines += [f"let width = {number(sweep.guess)}", "let lo = boundary - width", "let hi = boundary + width",
                  f"if lo lt {low}", f"let lo = {low}", "end", f"if lo gt {high}", f"let lo = {high}", "end",
                  f"if hi gt {high}", f"let hi = {high}", "end", f"if hi lt {low}", f"let hi = {low}", "end"]
    else:
        lines += [f"let width = {number(sweep.high - sweep.low)}", f"let lo = {low}", f"let hi = {high}"]
    lines += ["let gap = lo", *_run(sweep, "low", bench), "let low_good = good", "destroy all"]
    if not sweep.floor:
        lines += [f"while (low_good eq 1) & (lo gt {low})", "let hi = lo", "let width = width * 4",
                  "let lo = lo - width", f"if lo lt {low}", f"let lo = {low}", "end",
                  "let gap = lo", *_run(sweep, "low", bench), "let low_good = good", "destroy all", "end"]
    lines += ["let gap = hi", *_run(sweep, "high", bench), "let high_good = good", "destroy all",
              f"while (high_good eq 0) & (low_good eq 0) & (hi lt {high})", "let lo = hi", "let width = width * 4",
              "let hi = hi + width", f"if hi gt {high}", f"let hi = {high}", "end",
              "let gap = hi", *_run(sweep, "high", bench), "let high_good = good", "destroy all", "end"]
    if sweep.floor:
        lines += ["if (low_good eq 1) & (high_good eq 1)", "let hi = lo", "let bracketed = 1", "end"]
    lines += ["if (low_good eq 0) & (high_good eq 1)", "let bracketed = 1", "let steps = 0",
              f"while (hi - lo gt {number(resolution)}) & (steps lt {MOST_STEPS})",
              "let gap = (lo + hi) / 2", *_run(sweep, "step", bench),
              "if good eq 1", "let hi = gap", "else", "let lo = gap", "end",
              "destroy all", "let steps = steps + 1", "end", "end",
              "if bracketed eq 1", "let boundary = hi",
              f"let gap = hi + {number(ABOVE)}", *_run(sweep, "above", bench), "destroy all",
              f"let cut = {SHORT_SHARE} * abs(hi)", f"if cut lt {number(SHORT_LEAST)}", f"let cut = {number(SHORT_LEAST)}", "end",
              "let gap = hi - cut"]
    if sweep.floor:
        lines += [f"if gap gt {low}", *_run(sweep, "short", bench), "destroy all", "end"]
    else:
        lines += [*_run(sweep, "short", bench), "destroy all"]
    lines += ["end"]
    return lines


def check_latch(bench, sweeps):
    """Error unless the netlist holds every latch net that the sweeps judge."""
    nets = subckt_nets(bench.netlist, bench.cell.name)
    for sweep in sweeps:
        for net in sweep.latch:
            if net not in (*bench.cell.inputs, *bench.cell.outputs) and net.lower() not in nets:
                raise SpiceError(f"{bench.netlist} has no net {net} in {bench.cell.name}; the latch check of "
                                 f"{sweep.label} needs its label in the layout")


# Vectors that live from one run to the next. A vector first made after a
# tran belongs to that run's plot and goes with it at 'destroy all', so each
# of these is made before the first run.
KEPT = ("lo", "hi", "gap", "width", "low_good", "high_good", "bracketed", "steps", "cut", "boundary", "reference",
        "late")


def sweep_job(name, folder, bench, sweeps, resolution, after=None, weight=1.0):
    """Every sweep of one table, bisected in turn in one ngspice process.

    after(sweep) may give control lines that run once its bisection is done.
    """
    check_latch(bench, sweeps)
    for sweep in sweeps:
        ordered(sweep.trial, sweep_gaps(sweep))
    bench.guide([sweep.trial for sweep in sweeps])
    lines = bench.head(sweeps[0].trial, OPTIONS) + [".control", *(f"let {v} = 0" for v in KEPT)]
    for sweep in sweeps:
        lines += bisection(sweep, bench, resolution)
        lines += list(after(sweep)) if after else []
    lines += ["quit", ".endc", ".end", ""]
    return Job(name, Path(folder), "\n".join(lines), [], [FOUND], weight)


@dataclass
class Result:
    value: float             # s, least gap that passes
    floored: bool            # the least value allowed passed
    trail: list              # (kind, gap, output at the start, output at the end, passed)


LINE = re.compile(r"^(\S+) ([a-z]+)((?: \S+)+)$")
SIZES = {"low": 3, "high": 3, "step": 3, "above": 3, "short": 3, "reference": 2}


def read_found(text, source="ngspice", latch=()):
    """{label: [(kind, figures...)]} from the lines that a sweep job echoes.

    Each line ends with the last values of the latch nets, in order.
    """
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        size = SIZES.get(match.group(2)) if match else None
        if size is None or len(match.group(3).split()) != size + len(latch):
            raise SpiceError(f"{source}: can't read the line {line.strip()!r}")
        try:
            figures = tuple(float(word) for word in match.group(3).split())
        except ValueError:
            raise SpiceError(f"{source}: the line {line.strip()!r} holds a value that is not a number") from None
        if not all(np.isfinite(figures)):
            raise SpiceError(f"{source}: the line {line.strip()!r} holds a value that is not finite")
        out.setdefault(match.group(1), []).append((match.group(2), *figures))
    return out


def prefix(sweep, label=None):
    """Cell and label that open a sweep's messages."""
    return " ".join(filter(None, (sweep.cell, label or sweep.label)))


def latch_pairs(sweep, label, kind, gap, values):
    """(net, V) of each latch net at the end of one trial; error unless it gave a value for each."""
    if len(values) != len(sweep.latch):
        raise BisectionError(f"{prefix(sweep, label)}: the {kind} trial at a gap of {gap * 1e12:.4g} ps gives "
                             f"{len(values)} latch values for the {len(sweep.latch)} nets {', '.join(sweep.latch)}")
    return list(zip(sweep.latch, values))


def at_rails(sweep, label, kind, gap, pairs, vdd):
    """Error unless every (net, V) lies within CAPTURED of a rail."""
    for net, value in pairs:
        if min(abs(value), abs(value - vdd)) > CAPTURED * vdd:
            raise BisectionError(f"{prefix(sweep, label)}: in the {kind} trial at a gap of {gap * 1e12:.4g} ps, "
                                 f"{net} ends at {value:.4g} V, more than {CAPTURED:.0%} of VDD from either rail; "
                                 "the write had not settled by the end of the run")


def settle(sweep, rows, vdd, resolution):
    """Value of one sweep from its trail, checked step by step.

    Every latch net must end each trial at a rail.
    """
    name = prefix(sweep)
    if not rows:
        raise BisectionError(f"{name}: ngspice reported no trial")
    rail = sweep.level * vdd
    trail = []
    for kind, gap, q_from, q_end, *values in rows:
        pairs = latch_pairs(sweep, sweep.label, kind, gap, values)
        at_rails(sweep, sweep.label, kind, gap, pairs, vdd)
        if abs(q_from - (vdd - rail)) > CAPTURED * vdd:
            raise BisectionError(f"{name}: at a gap of {gap * 1e12:.4g} ps {sweep.output} is at {q_from:.4g} V before "
                                 f"the clock, not at the old value; the sequence did not set the state up")
        slack = 1e-5 * max(abs(sweep.low), abs(sweep.high))
        if not sweep.low - slack <= gap <= sweep.high + ABOVE + slack and kind != "short":
            raise BisectionError(f"{name}: a trial at {gap * 1e12:.4g} ps lies outside the sweep's range")
        trail.append((kind, gap, q_from, q_end, abs(q_end - rail) <= CAPTURED * vdd))

    # Bracket ends, widened until they bracket
    ends = [row for row in trail if row[0] in ("low", "high")]
    if trail[:len(ends)] != ends or not any(r[0] == "low" for r in ends) or not any(r[0] == "high" for r in ends):
        raise BisectionError(f"{name}: the trail does not start with its bracket ends")
    works = [row[1] for row in ends if row[4]]
    fails = [row[1] for row in ends if not row[4]]
    if works and fails and min(works) <= max(fails):
        raise BisectionError(f"{name}: the cell works at {min(works) * 1e12:.4g} ps and fails at "
                             f"{max(fails) * 1e12:.4g} ps, so it has no single boundary")
    low = [row for row in ends if row[0] == "low"][-1]
    high = [row for row in ends if row[0] == "high"][-1]
    floored = sweep.floor and low[4] and abs(low[1] - sweep.low) <= 1e-5 * max(abs(sweep.low), 1e-12)
    if floored and not high[4]:
        raise BisectionError(f"{name}: the cell works at the least value {low[1] * 1e12:.4g} ps "
                             f"but fails at {high[1] * 1e12:.4g} ps")
    if not floored and (low[4] or not high[4]):
        raise BisectionError(f"{name}: the gaps {low[1] * 1e12:.4g} ps ({'works' if low[4] else 'fails'}) and "
                             f"{high[1] * 1e12:.4g} ps ({'works' if high[4] else 'fails'}) do not bracket the boundary "
                             f"within {sweep.low * 1e12:.4g} to {sweep.high * 1e12:.4g} ps")
    # A bracket widened upwards moves its low end to the failed high end
    lo, hi = (low[1], low[1]) if floored else (max(fails), min(works))

    # Steps, then the checks
    checks = {}
    for kind, gap, _, _, passed in trail[len(ends):]:
        if kind == "step":
            if floored or checks or not lo < gap < hi:
                raise BisectionError(f"{name}: a step at {gap * 1e12:.4g} ps lies outside the bracket "
                                     f"{lo * 1e12:.4g} to {hi * 1e12:.4g} ps")
            lo, hi = (lo, gap) if passed else (gap, hi)
        elif kind in checks or kind not in ("above", "short"):
            raise BisectionError(f"{name}: a {kind} trial is out of place")
        else:
            checks[kind] = (gap, passed)

    # Gaps come back with six digits
    rounding = 1e-5 * max(abs(lo), abs(hi), 1e-12)
    if not floored and hi - lo > resolution + rounding:
        raise BisectionError(f"{name}: the bisection stopped at {lo * 1e12:.4g} to {hi * 1e12:.4g} ps, "
                             f"wider than {resolution * 1e12:.3g} ps")
    if "above" not in checks or not checks["above"][1]:
        raise BisectionError(f"{name}: the cell {'does not work' if 'above' in checks else 'was not run'} "
                             f"{ABOVE * 1e12:.3g} ps above the value {hi * 1e12:.4g} ps")
    short = short_of(hi)
    if sweep.floor and short <= sweep.low:
        if "short" in checks:
            raise BisectionError(f"{name}: a short check ran below the least value")
    elif "short" not in checks or checks["short"][1]:
        raise BisectionError(f"{name}: the cell {'still works' if 'short' in checks else 'was not run'} at "
                             f"{short * 1e12:.4g} ps, short of the value {hi * 1e12:.4g} ps")
    for kind in checks:
        expected = hi + ABOVE if kind == "above" else short
        if abs(checks[kind][0] - expected) > rounding:
            raise BisectionError(f"{name}: the {kind} check ran at {checks[kind][0] * 1e12:.4g} ps, "
                                 f"not at {expected * 1e12:.4g} ps")
    return Result(hi, floored, trail)


# ----------------------------------------------------------------------------
# Leakage of states that the inputs alone do not set
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    inputs: dict             # input pin: level
    shown: dict              # output pin or labelled net: level that the state must show
    hints: dict              # output pin or labelled net: level given to the operating point as a nodeset

    def when(self, outputs):
        """Liberty condition: the inputs, and each output that the inputs leave open."""
        return {**self.inputs, **{pin: self.shown[pin] for pin in outputs if pin in self.hints}}


def states_job(cell, corner, netlist, library_path, folder, states):
    """One operating point of a copy of the cell for every state, each copy with its own sources."""
    ports = subckt_ports(netlist, cell.name)
    nets = subckt_nets(netlist, cell.name)
    for state in states:
        for net in state.hints:
            if net not in cell.outputs and net.lower() not in nets:
                raise SpiceError(f"{netlist} has no net {net}; the state benches need its label in the layout")
    vdd = corner.vdd
    lines = [header(f"{cell.name} leakage at {corner.name}", corner, netlist, library_path)]
    wanted = []
    for k, state in enumerate(states):
        lines += [f".subckt state{k}", f"xdut {' '.join(p.lower() for p in ports)} {cell.name}",
                  "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {number(level * vdd)}" for pin, level in state.inputs.items()]
        lines += [".ends", f"xs{k} state{k}"]
        for net, level in state.hints.items():
            node = f"xs{k}.{net.lower()}" if net in cell.outputs else f"xs{k}.xdut.{net.lower()}"
            lines.append(f".nodeset v({node})={number(level * vdd)}")
        wanted += [(f"supply_{k}", f"i(v.xs{k}.vvdd)")]
        wanted += [(f"in_{pin.lower()}_{k}", f"i(v.xs{k}.v{pin.lower()})") for pin in state.inputs]
        for net in state.shown:
            node = f"xs{k}.{net.lower()}" if net in cell.outputs else f"xs{k}.xdut.{net.lower()}"
            wanted.append((f"net_{net.lower()}_{k}", f"v({node})"))
    lines += [".control", "op", *(f"let {name} = {vector}" for name, vector in wanted),
              f"wrdata states.txt {' '.join(name for name, _ in wanted)}", "quit", ".endc", ".end", ""]
    return Job(f"{corner.name}/{cell.name}/leakage", Path(folder) / "leakage", "\n".join(lines), ["states.txt"])


def shown(cell, corner, data, states):
    """Error unless every state's operating point shows the levels that the state must show."""
    vdd = corner.vdd
    for k, state in enumerate(states):
        for net, level in state.shown.items():
            found = float(data[f"net_{net.lower()}_{k}"][0])
            if abs(found - level * vdd) > measure.SETTLE * vdd:
                raise measure.MeasureError(f"{cell.name} in state {state.inputs}: {net} is at {found:.4g} V, "
                                           f"not {level * vdd:.4g} V; the operating point lost the state")


def state_supply(cell, corner, data, states):
    """[(state, current drawn from VDD in A)], each state checked against what it must show."""
    shown(cell, corner, data, states)
    out = []
    for k, state in enumerate(states):
        current = -float(data[f"supply_{k}"][0])
        if current < 0:
            raise measure.MeasureError(f"{cell.name} in state {state.inputs}: VDD takes current in "
                                       f"({current * 1e12:.4g} pA)")
        out.append((state, current))
    return out


def state_leakage(cell, corner, data, states):
    """[(state, power in pW)], each state checked against what it must show."""
    shown(cell, corner, data, states)
    vdd, out = corner.vdd, []
    for k, state in enumerate(states):
        power = -float(data[f"supply_{k}"][0]) * vdd
        power -= sum(level * vdd * float(data[f"in_{pin.lower()}_{k}"][0]) for pin, level in state.inputs.items())
        power *= 1e12
        if power < 0:
            raise measure.MeasureError(f"{cell.name} in state {state.inputs}: the supply takes current in ({power:.4g} pW)")
        out.append((state, power))
    return out
