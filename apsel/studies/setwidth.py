# ----------------------------------------------------------------------------
# setwidth.py    SET widths of struck drain nodes
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apsel import cdl
from apsel.characterise import corners as cornerlib, measure, spice
from apsel.characterise.spice import Job, SpiceError, number

# Strike current, I(t) = Q / (FALL - RISE) (exp(-t/FALL) - exp(-t/RISE))
CHARGE = 50e-15                     # C, Q_SET
CHARGES = (5e-15, 10e-15, 20e-15, 50e-15, 100e-15, 200e-15, 500e-15, 1000e-15)
RISE = 5e-12                        # s, tau_r
FALL = 50e-12                       # s, tau_f

# Reading
HALF = 0.5                          # width threshold, share of VDD
BAND = 0.10                         # a node counts at a rail within this share of VDD
SETTLE = 1e-9                       # s, last stretch of the window that must stay in one band

# Window
# In the sweep of the extracted cells at tt and ss, every struck node that
# came back was within its band 1.0 ns after the strike or sooner, and
# every upset had settled within 0.6 ns. The slowest was a held Y of
# aplv_celem near its critical charge, not a large charge, so the charge
# term is margin for the sweep; it adds 1 ns at Q_SET.
STRIKE = 0.5e-9                     # s, strike time, after the initial operating point
RECOVERY = 6e-9                     # s, window after the strike
RECOVERY_PER_CHARGE = 20e-9 / 1e-12     # s per C, 20 ns more per pC

# Against a 1 ps largest step, the eight target widths at tt moved by
# 0.3 % or less with this step.
STEP = 5e-12                        # s, largest time step

NMOS = "nmos"                       # strike on an nMOS drain: current from the node to VSS
PMOS = "pmos"                       # strike on a pMOS drain: current from VDD into the node
SENSES = (NMOS, PMOS)
FLIPFLOP = "aplv_dffpg"


class SetError(Exception):
    """A netlist, a setting or a result that the SET width bench can't use."""


# ----------------------------------------------------------------------------
# Cells, states and cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    """Input levels (port, 0 or 1) and the nets set to a level (net, 0 or 1) before the run."""
    inputs: tuple
    held: tuple = ()

    @property
    def label(self):
        return " ".join(f"{name}={level}" for name, level in (*self.inputs, *self.held))


@dataclass(frozen=True)
class Cell:
    """A cell under strike: its ports, the nets of its sweep, its target cases and its sweep states."""
    name: str
    ports: tuple
    inputs: tuple
    nets: tuple                     # drain nets of the sweep
    targets: tuple = ()             # (node, state, sense)
    states: tuple = ()              # states of the sweep
    output: str = None              # port that drives the D input of a load flip-flop
    fixed: tuple = ()               # (net, 0 or 1) set before every run, in every state


@dataclass(frozen=True)
class Case:
    cell: str
    node: str
    state: State
    sense: str
    charge: float                   # C

    def __str__(self):
        return f"{self.cell} {self.node} {self.state.label} {self.sense} {self.charge * 1e15:.6g} fC"


@dataclass(frozen=True)
class Result:
    case: Case
    width: float                    # s, None where the node upset

    @property
    def upset(self):
        return self.width is None


@dataclass(frozen=True)
class Skip:
    """A node that the sweep does not strike in a state, and why."""
    cell: str
    node: str
    state: State
    reason: str


@dataclass
class Target:
    width: float                    # s
    case: Case
    results: list
    upsets: list


@dataclass
class Sweep:
    results: list
    skipped: list


INV_STATES = (State((("A", 0),)), State((("A", 1),)))

# Y is set in every state; with equal inputs that is the level they drive
CELEM_STATES = (State((("A", 0), ("B", 0)), (("Y", 1),)), State((("A", 1), ("B", 1)), (("Y", 0),)),
                State((("A", 0), ("B", 1)), (("Y", 0),)), State((("A", 0), ("B", 1)), (("Y", 1),)),
                State((("A", 1), ("B", 0)), (("Y", 0),)), State((("A", 1), ("B", 0)), (("Y", 1),)))

# CLK low: the primary latch is open and the input stage drives m1
DFFPG_STATES = (State((("CLK", 0), ("D", 0))), State((("CLK", 0), ("D", 1))))

# Each logic cell's output drives the D input of a flip-flop with CLK low,
# the load of a node upstream of a guard-gate input.
CELLS = {
    "aplv_inv_s1": Cell(
        "aplv_inv_s1", ("A", "Y", "VDD", "VSS"), ("A",), ("Y", "nmid", "pmid"),
        targets=(("Y", INV_STATES[0], NMOS), ("Y", INV_STATES[1], PMOS)),
        states=INV_STATES,
        output="Y"),
    "aplv_celem": Cell(
        "aplv_celem", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y", "nmid", "pmid", "yk", "kn", "kp"),
        # Y with unequal inputs is a storage node, never a target
        targets=(("Y", CELEM_STATES[0], NMOS), ("Y", CELEM_STATES[1], PMOS)),
        states=CELEM_STATES,
        output="Y"),
    FLIPFLOP: Cell(
        FLIPFLOP, ("CLK", "D", "Q", "VDD", "VSS"), ("CLK", "D"), ("m1", "m2"),
        targets=(("m1", DFFPG_STATES[0], NMOS), ("m2", DFFPG_STATES[0], PMOS),
                 ("m1", DFFPG_STATES[1], PMOS), ("m2", DFFPG_STATES[1], NMOS)),
        states=DFFPG_STATES,
        # The secondary latch holds with CLK low. At the operating point it
        # sits half way, so it starts from a stored 0.
        fixed=(("s1", 0),)),
}
TARGET_CELLS = ("aplv_inv_s1", "aplv_celem", FLIPFLOP)


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Models:
    """Device models of a run: a kit corner, or a model header file at a given supply."""
    name: str
    vdd: float                      # V
    corner: cornerlib.Corner = None
    library: Path = None
    header: Path = None


def models(source, vdd=None, library=None):
    """Models from a corner (with the kit's library unless one is given) or from a header file and vdd."""
    if isinstance(source, Models):
        return source
    if isinstance(source, cornerlib.Corner):
        if vdd is not None:
            raise SetError("a corner carries its own supply, so give vdd only with a header file")
        return Models(source.name, source.vdd, corner=source, library=Path(library or cornerlib.models()[0]))
    if isinstance(source, (str, Path)):
        header = Path(source)
        if not header.is_file():
            raise SetError(f"no model header {header}")
        if library is not None:
            raise SetError("a model header brings its own models, so give a library only with a corner")
        if vdd is None or not math.isfinite(vdd) or vdd <= 0:
            raise SetError(f"a model header needs a positive supply voltage, not {vdd!r}")
        return Models(header.stem, float(vdd), header=header.resolve())
    raise SetError(f"models come from a corner or a header file, not {source!r}")


def check_charge(charge):
    try:
        charge = float(charge)
    except (TypeError, ValueError):
        raise SetError(f"the charge {charge!r} is not a number") from None
    if not math.isfinite(charge) or charge <= 0:
        raise SetError(f"the charge {charge!r} C is not a positive number")
    return charge


def amplitude(charge):
    """Peak factor of the double exponential: its integral over time is the charge."""
    return check_charge(charge) / (FALL - RISE)


def stop_time(charge):
    """End of the run of a strike of charge."""
    return STRIKE + RECOVERY + RECOVERY_PER_CHARGE * check_charge(charge)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def body(netlist, cell):
    """Element lines of cell in netlist, continuation lines joined, comments dropped."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SetError(f"the netlist {netlist} is missing")
    lines = spice.statements(netlist.read_text())
    start = next((k for k, line in enumerate(lines)
                  if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell), None)
    if start is None:
        raise SetError(f"{netlist} has no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise SetError(f"the subcircuit {cell} in {netlist} has no .ends")
    return lines[start + 1:end]


def drains(netlist, cell):
    """{net in lower case: device kinds, nmos or pmos, with a drain or source on it}."""
    found = {}
    for line in body(netlist, cell):
        words = [w for w in line.split() if "=" not in w]
        if words[0][0] not in "XxMm" or len(words) < 6:
            continue
        model = words[-1].lower()
        kind = NMOS if "nmos" in model else PMOS if "pmos" in model else None
        if kind:
            for net in (words[1], words[3]):
                found.setdefault(net.lower(), set()).add(kind)
    return found


def check_netlist(netlist, cell):
    """Port order of cell in netlist; an error if a port or a net that the bench uses is missing."""
    try:
        ports = spice.subckt_ports(netlist, cell.name)
        nets = spice.subckt_nets(netlist, cell.name)
    except SpiceError as problem:
        raise SetError(str(problem)) from None
    if sorted(ports) != sorted(cell.ports):
        raise SetError(f"{cell.name} in {netlist} has the ports {' '.join(ports)}, not {' '.join(cell.ports)}")
    wanted = {*cell.nets, *(node for node, _, _ in cell.targets), *(net for net, _ in cell.fixed)}
    absent = sorted(net for net in wanted if net.lower() not in nets)
    if absent:
        raise SetError(f"{cell.name} in {netlist} has no net {', '.join(absent)}; the layout must label them")
    return ports


def netlist_of(netlists, name):
    try:
        return Path(netlists[name])
    except KeyError:
        raise SetError(f"no netlist given for {name}") from None


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def probe(cell, node):
    """ngspice name of a node: a port at the top level, an inner net inside xdut."""
    return node.lower() if node in cell.ports else f"xdut.{node.lower()}"


def data_file(index):
    return f"case_{index}.txt"


def level_file(index):
    return f"levels_{index}.txt"


def strike_line(index, node, sense):
    """One strike source; its amplitude is the parameter amp_INDEX."""
    ends = f"{node} vss" if sense == NMOS else f"vdd {node}"
    start = number(STRIKE)
    return f"istrike{index} {ends} exp(0 {{amp_{index}}} {start} {number(RISE)} {start} {number(FALL)})"


def settings(cell, state, vdd, strikes=(), case=None):
    """Every parameter of one run: input levels, held levels and strike amplitudes."""
    if sorted(port for port, _ in state.inputs) != sorted(cell.inputs):
        raise SetError(f"the state {state.label} does not set the inputs {' '.join(cell.inputs)} of {cell.name}")
    if any(level not in (0, 1) for _, level in (*state.inputs, *state.held)):
        raise SetError(f"the state {state.label} has a level other than 0 or 1")
    values = {f"in_{port.lower()}": level * vdd for port, level in state.inputs}
    values |= {f"held_{net.lower()}": level * vdd for net, level in state.held}
    for index, (node, sense) in enumerate(strikes):
        struck = case is not None and (probe(cell, case.node), case.sense) == (node, sense)
        values[f"amp_{index}"] = amplitude(case.charge) if struck else 0.0
    return values


def head(models, title, netlists, params):
    """Title, models, options, parameters and the netlists, each netlist once."""
    paths = list(dict.fromkeys(Path(path).resolve() for path in netlists))
    if models.corner is not None:
        lines = [spice.header(title, models.corner, paths[0], models.library, params)]
    else:
        lines = [spice.header_file(title, models.header, paths[0], params)]
    lines += [f'.include "{path}"' for path in paths[1:]]
    return lines


def circuit(cell, ports, load_ports, vdd, states, strikes):
    """Instances, supplies, inputs, strike sources and the levels set before each run."""
    nets = {port: port.lower() for port in ports}
    lines = [f"xdut {' '.join(nets[port] for port in ports)} {cell.name}",
             f"vvdd vdd 0 {number(vdd)}", "vvss vss 0 0"]
    lines += [f"v{port.lower()} {port.lower()} 0 {{in_{port.lower()}}}" for port in cell.inputs]
    held = sorted({net for state in states for net, _ in state.held})
    if any(sorted(net for net, _ in state.held) != held for state in states):
        raise SetError(f"the states of one {cell.name} run must hold the same nets")
    set_up = [f"v({probe(cell, net)})={{held_{net.lower()}}}" for net in held]
    set_up += [f"v({probe(cell, net)})={number(level * vdd)}" for net, level in cell.fixed]
    if load_ports is not None:
        load = {"CLK": "vss", "D": nets[cell.output], "Q": "load_q", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xload {' '.join(load[port] for port in load_ports)} {FLIPFLOP}")
        set_up += [f"v(xload.{net.lower()})={number(level * vdd)}" for net, level in CELLS[FLIPFLOP].fixed]
    lines += [strike_line(index, node, sense) for index, (node, sense) in enumerate(strikes)]
    if set_up:
        # .ic holds these nets during the operating point and frees them at the start
        lines.append(".ic " + " ".join(set_up))
    return lines


def control(runs, defaults):
    """One run after the other in one process, each with only the parameters it changes."""
    lines, now = [".control"], dict(defaults)
    for values, stop, name, vectors in runs:
        lines += [f"alterparam {key}={number(value)}" for key, value in values.items() if now[key] != value]
        now |= values
        lines += ["reset", f"tran 1e-12 {number(stop)} 0 {number(STEP)}",
                  f"wrdata {name} {' '.join(vectors)}", "destroy all"]
    return lines + ["quit", ".endc", ".end", ""]


def strikes_of(cell, cases):
    """(node, sense) of each strike source, in order of first use."""
    return list(dict.fromkeys((probe(cell, case.node), case.sense) for case in cases))


def deck(models, cell, ports, load_ports, netlists, cases):
    """Every strike case of one cell in one ngspice process."""
    if not cases:
        raise SetError(f"no strike case of {cell.name} to run")
    for case in cases:
        if case.cell != cell.name:
            raise SetError(f"the case {case} is not of {cell.name}")
        if case.sense not in SENSES:
            raise SetError(f"the case {case} has no strike sense {NMOS} or {PMOS}")
    strikes = strikes_of(cell, cases)
    states = list(dict.fromkeys(case.state for case in cases))
    runs = [(settings(cell, case.state, models.vdd, strikes, case), stop_time(case.charge), data_file(index),
             [f"v({probe(cell, case.node)})"]) for index, case in enumerate(cases)]
    defaults = {key: 0.0 for key in runs[0][0]}
    title = f"{cell.name} SET widths, {models.name}"
    lines = head(models, title, netlists, defaults) + circuit(cell, ports, load_ports, models.vdd, states, strikes)
    return "\n".join(lines + control(runs, defaults))


def level_deck(models, cell, ports, load_ports, netlists, states):
    """Levels of every sweep net at the strike time, one run per state and no strike."""
    vectors = [f"v({probe(cell, net)})" for net in cell.nets]
    runs = [(settings(cell, state, models.vdd), STRIKE, level_file(index), vectors)
            for index, state in enumerate(states)]
    defaults = {key: 0.0 for key in runs[0][0]}
    title = f"{cell.name} levels before a strike, {models.name}"
    lines = head(models, title, netlists, defaults) + circuit(cell, ports, load_ports, models.vdd, states, [])
    return "\n".join(lines + control(runs, defaults))


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def check_time(time, stop, source):
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise SetError(f"{source}: the time points do not rise")
    if abs(time[0]) > measure.SLACK or abs(time[-1] - stop) > measure.SLACK + 1e-6 * stop:
        raise SetError(f"{source}: the run spans {time[0]:.4g} to {time[-1]:.4g} s, not 0 to {stop:.4g} s")


def width(time, wave, sense, vdd, stop, strike=STRIKE, source="the waveform"):
    """Time in s that a struck node spends past HALF of the supply; None where it upset.

    The node must sit within BAND of its own rail up to the strike. Over
    the last SETTLE of the window it must stay within BAND of its own rail
    (back) or of the other rail (upset), or it has not settled.
    """
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.size != wave.size:
        raise SetError(f"{source}: {time.size} time points but {wave.size} values")
    check_time(time, stop, source)
    if sense not in SENSES:
        raise SetError(f"{source}: no strike sense {sense!r}")
    own = vdd if sense == NMOS else 0.0
    other = vdd - own

    # before the strike
    before = wave[time <= strike]
    if before.size == 0 or np.any(np.abs(before - own) > BAND * vdd):
        worst = before[np.argmax(np.abs(before - own))] if before.size else float("nan")
        raise SetError(f"{source}: at {worst:.4g} V before the strike, not within {BAND:.0%} of {own:.4g} V")

    # last stretch
    last = wave[time >= stop - SETTLE]
    if np.all(np.abs(last - other) <= BAND * vdd):
        return None
    if not np.all(np.abs(last - own) <= BAND * vdd):
        raise SetError(f"{source}: not settled, between {last.min():.4g} and {last.max():.4g} V over the last "
                       f"{SETTLE * 1e9:.3g} ns, within {BAND:.0%} of neither rail")

    # crossings of half the supply
    past = wave < HALF * vdd if sense == NMOS else wave > HALF * vdd
    turns = np.flatnonzero(past[1:] != past[:-1])
    if turns.size == 0:
        return 0.0
    shifted = wave - HALF * vdd
    at = time[turns] - shifted[turns] * (time[turns + 1] - time[turns]) / (shifted[turns + 1] - shifted[turns])
    # A node that crosses more than twice counts from its first crossing
    # to its last, the wider reading for a guard-gate target.
    return float(at[-1] - at[0])


def results_of(outputs, cell, cases, vdd):
    """A Result for each case from the data files of its run."""
    found = []
    for index, case in enumerate(cases):
        data = outputs.get(data_file(index))
        if data is None:
            raise SetError(f"no data for case {index} ({case})")
        source = getattr(data, "source", data_file(index))
        try:
            wave = data[f"v({probe(cell, case.node)})"]
            value = width(data["time"], wave, case.sense, vdd, stop_time(case.charge), source=f"{source} ({case})")
        except SpiceError as problem:
            raise SetError(str(problem)) from None
        found.append(Result(case, value))
    return found


def levels_of(outputs, cell, states):
    """{state: {net: level in V at the strike time}}."""
    found = {}
    for index, state in enumerate(states):
        data = outputs.get(level_file(index))
        if data is None:
            raise SetError(f"no levels for {cell.name} in state {state.label}")
        source = getattr(data, "source", level_file(index))
        try:
            time = data["time"]
            check_time(time, STRIKE, source)
            found[state] = {net: float(data[f"v({probe(cell, net)})"][-1]) for net in cell.nets}
        except SpiceError as problem:
            raise SetError(str(problem)) from None
    return found


def widest(results):
    """Target: the widest width over the cases that did not upset, and the upsets."""
    if not results:
        raise SetError("no strike case ran, so there is no target")
    kept = [result for result in results if not result.upset]
    upsets = [result.case for result in results if result.upset]
    if not kept:
        raise SetError(f"every case upset ({'; '.join(map(str, upsets))}), so there is no target")
    best = max(kept, key=lambda result: result.width)
    return Target(best.width, best.case, list(results), upsets)


def strikes_for(cell, levels, kinds, vdd, charges):
    """Sweep cases of one cell from its levels: the sense opposing each level, where the node has that drain."""
    cases, skipped = [], []
    for state in cell.states:
        for net in cell.nets:
            level = levels[state][net]
            if abs(level - vdd) <= BAND * vdd:
                sense = NMOS
            elif abs(level) <= BAND * vdd:
                sense = PMOS
            else:
                skipped.append(Skip(cell.name, net, state, f"between the rails at {level:.3f} V"))
                continue
            # A drain junction of the strike's own kind collects it. A node
            # with nMOS drains only has none for a pMOS strike, and a current
            # source would push it up with no junction to clamp it.
            if sense not in kinds.get(net.lower(), ()):
                skipped.append(Skip(cell.name, net, state, f"at {level:.3f} V, and no {sense} drain on it"))
                continue
            cases += [Case(cell.name, net, state, sense, charge) for charge in charges]
    return cases, skipped


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def prepared(cell, netlists):
    """Port orders of the cell and of its load flip-flop (None without one), and the netlists to include."""
    own = netlist_of(netlists, cell.name)
    ports = check_netlist(own, cell)
    if cell.output is None:
        return ports, None, [own]
    load = netlist_of(netlists, FLIPFLOP)
    return ports, check_netlist(load, CELLS[FLIPFLOP]), [own, load]


def strike_job(models, cell, netlists, cases, folder):
    ports, load_ports, paths = prepared(cell, netlists)
    kinds = drains(paths[0], cell.name)
    for case in cases:
        if case.sense not in kinds.get(case.node.lower(), ()):
            raise SetError(f"the case {case} strikes a {case.sense} drain, and {cell.name} has none on {case.node}")
    text = deck(models, cell, ports, load_ports, paths, cases)
    outputs = [data_file(index) for index in range(len(cases))]
    weight = sum(stop_time(case.charge) for case in cases)
    return Job(f"setwidth_{models.name}_{cell.name}", Path(folder), text, outputs, weight=weight)


def level_job(models, cell, netlists, folder):
    ports, load_ports, paths = prepared(cell, netlists)
    text = level_deck(models, cell, ports, load_ports, paths, cell.states)
    outputs = [level_file(index) for index in range(len(cell.states))]
    return Job(f"levels_{models.name}_{cell.name}", Path(folder), text, outputs)


def cell_of(cell):
    if isinstance(cell, Cell):
        return cell
    try:
        return CELLS[cell]
    except KeyError:
        raise SetError(f"no strike description of the cell {cell}") from None


def run(source, cell, netlists, cases, folder, vdd=None, library=None):
    """Results of the cases of one cell, in one ngspice process; raises SetError or SpiceError."""
    chosen, cell = models(source, vdd, library), cell_of(cell)
    outputs = spice.run(strike_job(chosen, cell, netlists, cases, folder))
    return results_of(outputs, cell, cases, chosen.vdd)


def target(source, netlists, folder, charge=CHARGE, vdd=None, library=None, workers=1, cpu=None):
    """Widest SET width of the target cases at charge, one process per cell.

    source is a corner (models from library, by default the kit's) or a
    model header file with vdd. Where cpu is a dict it receives the CPU
    seconds of each process.
    """
    chosen, charge = models(source, vdd, library), check_charge(charge)
    plans = []
    for name in TARGET_CELLS:
        cell = CELLS[name]
        cases = [Case(name, node, state, sense, charge) for node, state, sense in cell.targets]
        plans.append((cell, cases, strike_job(chosen, cell, netlists, cases, Path(folder) / name)))
    outputs = spice.run_all([job for _, _, job in plans], workers, cpu)
    results = []
    for cell, cases, job in plans:
        results += results_of(outputs[job.name], cell, cases, chosen.vdd)
    return widest(results)


def sweep(source, netlists, folder, charges=CHARGES, vdd=None, library=None, workers=1, cpu=None):
    """Every strike of the sweep: levels first, then one process per cell with all its cases."""
    chosen = models(source, vdd, library)
    charges = [check_charge(charge) for charge in charges]
    if not charges:
        raise SetError("no charge to sweep")
    cells = [CELLS[name] for name in TARGET_CELLS]
    jobs = {cell.name: level_job(chosen, cell, netlists, Path(folder) / f"{cell.name}_levels") for cell in cells}
    outputs = spice.run_all(list(jobs.values()), workers, cpu)
    plans, skipped = [], []
    for cell in cells:
        levels = levels_of(outputs[jobs[cell.name].name], cell, cell.states)
        kinds = drains(netlist_of(netlists, cell.name), cell.name)
        cases, missed = strikes_for(cell, levels, kinds, chosen.vdd, charges)
        skipped += missed
        if cases:
            plans.append((cell, cases, strike_job(chosen, cell, netlists, cases, Path(folder) / cell.name)))
    outputs = spice.run_all([job for _, _, job in plans], workers, cpu)
    results = []
    for cell, cases, job in plans:
        results += results_of(outputs[job.name], cell, cases, chosen.vdd)
    return Sweep(results, skipped)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def charge_value(text):
    try:
        return check_charge(cdl.value(text))
    except (cdl.CdlError, SetError) as problem:
        raise argparse.ArgumentTypeError(str(problem)) from None


def row(corner, result):
    case = result.case
    shown = "upset" if result.upset else f"{result.width * 1e12:.1f}"
    return (f"{corner:<6} {case.cell:<12} {case.node:<5} {case.state.label:<16} {case.sense:<5} "
            f"{case.charge * 1e15:>7.6g} {shown:>8}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.setwidth",
                                     description="SET widths of struck drain nodes and the guard-gate target")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--charges", type=charge_value, nargs="+", help="strike charges, e.g. 50f 1p")
    parser.add_argument("--sweep", action="store_true", help="every drain node at every charge")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted CELL.spice")
    parser.add_argument("--work", default="build/setwidth", help="run folders")
    parser.add_argument("--workers", type=int, default=1, help="ngspice processes at a time")
    args = parser.parse_args(argv)
    netlists = {name: Path(args.netlists) / f"{name}.spice" for name in TARGET_CELLS}
    charges = args.charges or (list(CHARGES) if args.sweep else [CHARGE])
    try:
        known = cornerlib.load()
        chosen = [known[name] for name in args.corner]
    except KeyError as problem:
        print(f"apsel.studies.setwidth: no corner {problem}", file=sys.stderr)
        return 1
    except cornerlib.CornerError as problem:
        print(f"apsel.studies.setwidth: {problem}", file=sys.stderr)
        return 1
    print(f"{'corner':<6} {'cell':<12} {'node':<5} {'state':<16} {'sense':<5} {'fC':>7} {'ps':>8}")
    for corner in chosen:
        try:
            if args.sweep:
                cpu = {}
                found = sweep(corner, netlists, Path(args.work) / corner.name / "sweep", charges,
                              workers=args.workers, cpu=cpu)
                for result in found.results:
                    print(row(corner.name, result))
                for skip in found.skipped:
                    print(f"{corner.name:<6} {skip.cell:<12} {skip.node:<5} {skip.state.label:<16} "
                          f"not struck: {skip.reason}")
                print(f"{corner.name}: {len(found.results)} strikes, {sum(cpu.values()):.1f} CPU s")
                continue
            for charge in charges:
                cpu = {}
                found = target(corner, netlists, Path(args.work) / corner.name / f"target_{number(charge)}",
                               charge, workers=args.workers, cpu=cpu)
                for result in found.results:
                    print(row(corner.name, result))
                print(f"{corner.name}: target {found.width * 1e12:.1f} ps at {found.case}, "
                      f"{len(found.upsets)} upsets, {sum(cpu.values()):.1f} CPU s")
        except (SetError, SpiceError, cornerlib.CornerError, OSError) as problem:
            print(f"apsel.studies.setwidth: {problem}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
