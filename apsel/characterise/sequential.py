# ----------------------------------------------------------------------------
# sequential.py    Flip-flop delays, constraints, energy and leakage
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apsel import library
from apsel.characterise import combinational as comb, liberty, measure, sequence
from apsel.characterise.combinational import Arc
from apsel.characterise.liberty import Constraint, PinPower
from apsel.characterise.sequence import Bench, BisectionError, Edge, Guide, State, Sweep, Trial
from apsel.characterise.spice import SpiceError, number

# Constraint index: three of the kit's four constraint slews, ns
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263)
CONSTRAINT_MIDDLE = (1, 1)
RESOLUTION = 0.5e-12         # s, bisection width

QUICK = comb.ramp(comb.SLEWS[0])    # s, ramp of the edges that set a state up
LOAD_AT = 0.1e-9             # s, clock edge that stores the old value
HIGH = 1e-9                  # s, its high time
DATA_AT = LOAD_AT + HIGH + 0.3e-9   # s, data edge ahead of a measured clock edge
# A write through the filter takes c1 past 50 % about 2 ns after D at ss;
# the push-out run checks the delay against twice this lead
DATA_LEAD = 3e-9             # s, data ahead of the clock in the delay tables
QUIET = 1e-9                 # s, between the edges of a passive sequence
# A write of a flip-flop takes over 1.5 ns at ss, and one cut short stalls
# c1 for about 3 ns more (characterisation document, section 7.7)
FLOP_QUIET = 3e-9            # s, between the flip-flop's passive edges
# Near a boundary its latch settled within 2.7 ns of the last edge at ss
CAPTURE_WAIT = 3e-9          # s, last edge to the end of a constraint run
# A clock pulse at the width boundary that cuts a write short left m1 at
# 0.67 V 3 ns after the last edge at ss (characterisation document, section 5.3)
PULSE_WAIT = 6e-9            # s, last edge to the end of a pulse-width run
# At the fastest slews the setup of a rising D at ss is 1.52 ns, past 1.5 ns
SPAN = 2.5e-9                # s, constraint bracket beyond half of both ramps
# A write through the filter takes up to 1.8 ns to c1's midpoint at ss
WRITE = 2.5e-9               # s, guide past a swept D ramp: the longest write
RESOLVE = 0.5e-9             # s, guide past a clock or late D ramp
MARGIN = 0.1e-9              # s, set-up edge to the earliest swept edge
# A hold sweep's first D edge is a write that must finish before the swept
# edge, or the swept write stalls (characterisation document, section 7.7)
WRITTEN = 3e-9               # s, hold: set-up D edge to the earliest swept edge
GUESS = 200e-12              # s, first half-width of a bracket about the last point's value
PULSE_LEAST = 1e-12          # s, a pulse is at least its ramp and this

# Push-out pad: CLK to Q within this share of its table value, at this point
PUSHOUT = 0.1
PUSHOUT_POINT = (2, 2)
FAR_AGREEMENT = (0.002, 0.5e-12)    # share, s: delay at DATA_LEAD against twice DATA_LEAD
TABLE_AGREEMENT = (0.01, 1e-12)     # share, s: push-out reference against the table

SLOTS = {"clock": 7, "data": 5}


@dataclass(frozen=True)
class Reach:
    """How far a constraint sweep looks: its bracket, its waits and its guides, s."""
    span: float = SPAN               # bracket beyond half of both ramps
    wait: float = CAPTURE_WAIT       # last edge to the end of a setup or hold run
    write: float = WRITE             # guide past a swept D ramp
    written: float = WRITTEN         # hold: set-up D edge to the earliest swept edge
    lead: float = DATA_LEAD          # pulse width: data ahead of the pulse
    pulse_wait: float = PULSE_WAIT   # last edge to the end of a pulse-width run


REACH = Reach()

# Passive sequence: (role, window label, or None for an edge that sets a state up)
PASSIVE = (("clock", None), ("clock", None),
           ("data", "data_rise_open"), ("data", "data_fall_open"), ("clock", "clock_rise_0"),
           ("data", "data_rise_shut"), ("data", "data_fall_shut"), ("clock", "clock_fall_0"),
           ("data", None), ("clock", None), ("clock", "clock_fall_1"), ("clock", "clock_rise_1"))
STORED = {"clock_fall_1": 1, "clock_rise_1": 1}     # Q at the end of a window; 0 elsewhere


def pins(cell):
    return cell.storage.clock, cell.storage.data, cell.outputs[0]


def latch(cell):
    """Nets that every constraint trial must leave at a rail, the output among them."""
    output = cell.outputs[0]
    if output not in cell.latch:
        raise library.LibraryError(f"{cell.name} does not name {output} among its latch nets, so its constraint "
                                   "trials can't be judged settled")
    return tuple(cell.latch)


def settle(cell, load):
    return comb.SETTLE_BASE + comb.SETTLE_PER_FARAD * load / cell.drive


def light(cell):
    return comb.loads(cell)[0] * 1e-12


def edge_name(rising):
    return "rise" if rising else "fall"


def bench(cell, corner, netlist, library_path, title, models=None):
    clock, data, _ = pins(cell)
    return Bench(cell, corner, netlist, library_path, {clock: SLOTS["clock"], data: SLOTS["data"]}, title, models)


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

def arc_trial(cell, case, level, lead=DATA_LEAD):
    """Q is stored at the other value, D moves to level, and the measured clock edge stores it lead later."""
    clock, data, _ = pins(cell)
    wait = settle(cell, case.capacitance)
    at = max(DATA_AT + lead, LOAD_AT + wait) + case.ramp / 2
    stop = at + case.ramp / 2 + wait
    return Trial(f"arc_{case.slew}_{case.load}_{edge_name(level)}", {clock: 0, data: 1 - level},
                 {clock: [Edge(LOAD_AT, QUICK), Edge(LOAD_AT + HIGH, QUICK), Edge(at, case.ramp)],
                  data: [Edge(DATA_AT, QUICK)]},
                 case.capacitance, stop, sequence.STEP, {"edge": (at - case.ramp / 2, stop)})


def quiet_edges(order, roles, ramp, quiet=QUIET):
    """Edges one after another, each followed by quiet: (edges, windows, end).

    order holds (role, label) pairs; a labelled edge has the measured ramp
    and a window of its own, the others set a state up quickly.
    """
    edges, windows = {pin: [] for pin in roles.values()}, {}
    start = LOAD_AT - QUICK / 2
    for role, label in order:
        length = ramp if label else QUICK
        edges[roles[role]].append(Edge(start + length / 2, length))
        if label:
            windows[label] = (start, start + length + quiet)
        start += length + quiet
    return edges, windows, start


def passive_trial(cell, index, quiet=FLOP_QUIET):
    """Edges of D and CLK that leave Q alone, each in a window of its own."""
    clock, data, _ = pins(cell)
    edges, windows, end = quiet_edges(PASSIVE, {"clock": clock, "data": data}, comb.ramp(comb.SLEWS[index]),
                                      quiet)
    # The run goes a step past the last window, which ngspice can end a hair short of
    return Trial(f"passive_{index}", {clock: 0, data: 0}, edges, light(cell), end + sequence.STEP, sequence.STEP,
                 windows)


def setup_sweep(cell, i, j, level, load=None, label=None, widest=None, reach=REACH):
    """D moves to level gap before the clock edge; passes when Q stores level."""
    clock, data, output = pins(cell)
    ramp_data, ramp_clock = comb.ramp(CONSTRAINT_SLEWS[i]), comb.ramp(CONSTRAINT_SLEWS[j])
    return _setup(cell, ramp_data, ramp_clock, level, load if load is not None else light(cell),
                  label or f"setup_{edge_name(level)}_{i}_{j}", widest, reach)


def _setup(cell, ramp_data, ramp_clock, level, load, label, widest=None, reach=REACH):
    clock, data, output = pins(cell)
    high = reach.span + (ramp_data + ramp_clock) / 2
    low = -high
    widest = max(widest or 0.0, high + sequence.ABOVE)
    at = LOAD_AT + HIGH + QUICK / 2 + MARGIN + widest + ramp_data / 2
    at = max(at, LOAD_AT + settle(cell, load) + ramp_clock / 2)
    stop = max(at + ramp_clock / 2, at - sequence.short_of(low) + ramp_data / 2) + reach.wait
    trial = Trial(label, {clock: 0, data: 1 - level},
                  {clock: [Edge(LOAD_AT, QUICK), Edge(LOAD_AT + HIGH, QUICK), Edge(at, ramp_clock)],
                   data: [Edge(at, ramp_data, swept=-1)]}, load, stop, sequence.SWEEP_STEP,
                  guides=(Guide(data, 0, ramp_data + reach.write), Guide(clock, 2, ramp_clock + RESOLVE)))
    return Sweep(label, trial, low, high, output, level, at - ramp_clock / 2, cell=cell.name, latch=latch(cell))


def hold_sweep(cell, i, j, rising, reach=REACH):
    """D holds a value over the clock edge and leaves it gap after; passes when Q keeps that value."""
    clock, data, output = pins(cell)
    level = 0 if rising else 1
    ramp_data, ramp_clock = comb.ramp(CONSTRAINT_SLEWS[i]), comb.ramp(CONSTRAINT_SLEWS[j])
    high = reach.span + (ramp_data + ramp_clock) / 2
    low = -high
    at = DATA_AT + QUICK / 2 + reach.written - sequence.short_of(low) + ramp_data / 2
    at = max(at, DATA_AT + reach.lead + ramp_clock / 2)
    stop = max(at + ramp_clock / 2, at + high + sequence.ABOVE + ramp_data / 2) + reach.wait
    label = f"hold_{edge_name(rising)}_{i}_{j}"
    trial = Trial(label, {clock: 0, data: 1 - level},
                  {clock: [Edge(LOAD_AT, QUICK), Edge(LOAD_AT + HIGH, QUICK), Edge(at, ramp_clock)],
                   data: [Edge(DATA_AT, QUICK), Edge(at, ramp_data, swept=1)]}, light(cell), stop, sequence.SWEEP_STEP,
                  guides=(Guide(clock, 2, ramp_clock + RESOLVE), Guide(data, 1, ramp_data + RESOLVE)))
    return Sweep(label, trial, low, high, output, level, at - ramp_clock / 2, cell=cell.name, latch=latch(cell))


def width_sweep(cell, i, high_pulse, level, reach=REACH):
    """A clock pulse of the swept width, high or low, that must store level in Q."""
    clock, data, output = pins(cell)
    ramp = comb.ramp(CONSTRAINT_SLEWS[i])
    low, high = ramp + PULSE_LEAST, ramp + reach.span
    if high_pulse:
        at = DATA_AT + reach.lead + ramp / 2
        clock_edges = [Edge(LOAD_AT, QUICK), Edge(LOAD_AT + HIGH, QUICK), Edge(at, ramp), Edge(at, ramp, swept=1)]
        data_edges = [Edge(DATA_AT, QUICK)]
    else:
        data_at = LOAD_AT + HIGH / 2
        at = max(LOAD_AT + settle(cell, light(cell)), data_at + reach.lead) + ramp / 2
        clock_edges = [Edge(LOAD_AT, QUICK), Edge(at, ramp), Edge(at, ramp, swept=1)]
        data_edges = [Edge(data_at, QUICK)]
    stop = at + high + sequence.ABOVE + ramp / 2 + reach.pulse_wait
    label = f"width_{'high' if high_pulse else 'low'}_{i}_{level}"
    first = len(clock_edges) - 2
    trial = Trial(label, {clock: 0, data: 1 - level}, {clock: clock_edges, data: data_edges},
                  light(cell), stop, sequence.SWEEP_STEP,
                  guides=(Guide(clock, first, ramp + RESOLVE), Guide(clock, first + 1, ramp + RESOLVE)))
    return Sweep(label, trial, low, high, output, level, at - ramp / 2, floor=True, cell=cell.name,
                 latch=latch(cell))


def states(cell):
    """Every (CLK, D, Q) state, with the levels of the labelled nets that hold it."""
    clock, data, output = pins(cell)
    out = []
    for clock_level, data_level, stored in ((c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1)):
        master = data_level if clock_level == 0 else stored
        nets = {"ckn": 1 - clock_level, "ckp": clock_level, "m1": 1 - master, "m2": master, "dl": 1 - master,
                "gd": 1 - master, "gdb": master, "gdp": 1 - master, "c1": master, "c1b": 1 - master,
                "s1": stored, "s2": 1 - stored, output: stored}
        shown = {output: stored, "m1": 1 - master, "s1": stored}
        out.append(State({clock: clock_level, data: data_level}, shown, nets))
    return out


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def edge_jobs(cell, corner, netlist, library_path, folder, lead=DATA_LEAD, quiet=FLOP_QUIET):
    """State leakage, CLK to Q cases and passive windows: all that edge_figures reads."""
    folder = Path(folder)
    name = f"{corner.name}/{cell.name}"
    out = [sequence.states_job(cell, corner, netlist, library_path, folder, states(cell))]
    for level in (1, 0):
        trials = [arc_trial(cell, case, level, lead) for case in comb.cases(cell)]
        title = f"{cell.name} CLK to Q {edge_name(level)} at {corner.name}"
        out.append(sequence.trials_job(f"{name}/clock_q_{edge_name(level)}", folder / f"clock_q_{edge_name(level)}",
                                       bench(cell, corner, netlist, library_path, title), trials, weight=4))
    title = f"{cell.name} passive edges at {corner.name}"
    out.append(sequence.trials_job(f"{name}/passive", folder / "passive", bench(cell, corner, netlist, library_path, title),
                                   [passive_trial(cell, k, quiet) for k in range(len(comb.SLEWS))], weight=2))
    return out


def jobs(cell, corner, netlist, library_path, folder):
    folder = Path(folder)
    name = f"{corner.name}/{cell.name}"
    out = edge_jobs(cell, corner, netlist, library_path, folder)
    size = range(len(CONSTRAINT_SLEWS))
    for rising in (True, False):
        tables = {"setup": [setup_sweep(cell, i, j, int(rising)) for i, j in snake()],
                  "hold": [hold_sweep(cell, i, j, rising) for i, j in snake()]}
        for kind, sweeps in tables.items():
            for sweep in sweeps[1:]:
                sweep.guess = GUESS
            table = f"{kind}_{edge_name(rising)}"
            out.append(sequence.sweep_job(f"{name}/{table}", folder / table,
                                          bench(cell, corner, netlist, library_path, f"{cell.name} {table} at {corner.name}"),
                                          sweeps, RESOLUTION, weight=10))
    for high_pulse in (True, False):
        table = f"width_{'high' if high_pulse else 'low'}"
        sweeps = [width_sweep(cell, i, high_pulse, level) for i in size for level in (1, 0)]
        out.append(sequence.sweep_job(f"{name}/{table}", folder / table,
                                      bench(cell, corner, netlist, library_path, f"{cell.name} {table} at {corner.name}"),
                                      sweeps, RESOLUTION, weight=6))
    out.append(pushout_job(cell, corner, netlist, library_path, folder))
    return out


def snake():
    """Table points in an order where each is next to the last."""
    size = len(CONSTRAINT_SLEWS)
    return [(i, j if i % 2 == 0 else size - 1 - j) for i in range(size) for j in range(size)]


def pushout_sweeps(cell):
    """Setup sweeps at the push-out point, laid out to reach twice the data lead."""
    slew, load = PUSHOUT_POINT
    ramp = comb.ramp(comb.SLEWS[slew])
    capacitance = comb.loads(cell)[load] * 1e-12
    return [_setup(cell, ramp, ramp, level, capacitance, f"pushout_{edge_name(level)}", 2 * DATA_LEAD)
            for level in (1, 0)]


def pushout_job(cell, corner, netlist, library_path, folder):
    """Setup boundary, CLK to Q far beyond it, and the least gap within PUSHOUT of that, for each D edge."""
    clock, _, output = pins(cell)
    vdd = corner.vdd
    half = number(vdd / 2)

    def after(sweep):
        ends, words = sequence.latch_ends(sweep, cell)
        prompt = sweep.label + "_prompt"
        edge = "rise" if sweep.level else "fall"
        start = number(sweep.before)
        run = ["alterparam gap = $&gap", "reset",
               f"tran {number(sequence.SWEEP_STEP)} {number(sweep.trial.stop)} 0 {number(sequence.SWEEP_STEP)}"]
        delay = (f"meas tran clock_q trig v({clock.lower()}) val={half} td={start} rise=1 "
                 f"targ v({output.lower()}) val={half} td={start} {edge}=1")
        test = "gt " + half if sweep.level else "lt " + half
        captured = (f"gt {number((1 - sequence.CAPTURED) * vdd)}" if sweep.level
                    else f"lt {number(sequence.CAPTURED * vdd)}")
        judge = [f"meas tran q_late find v({output.lower()}) at=$&late",
                 f"let q_end = v({output.lower()})[length(v({output.lower()})) - 1]",
                 f"let good = (q_late {test}) & (q_end {captured})", *ends]
        lines = ["let boundary = hi"]
        for kind, gap in (("reference", DATA_LEAD), ("far", 2 * DATA_LEAD)):
            lines += [f"let gap = {number(gap)}", *run, delay, *ends,
                      f'echo "{sweep.label}_{kind} reference $&gap $&clock_q{words}" >> {sequence.FOUND}']
            lines += ["let reference = clock_q"] if kind == "reference" else []
            lines += ["destroy all"]
        lines += [f"let late = {start} + {number(sweep.trial.edges[clock][-1].ramp / 2)} + {1 + PUSHOUT} * reference",
                  "let lo = boundary", f"let hi = {number(DATA_LEAD)}"]
        for kind, gap in (("low", "lo"), ("high", "hi")):
            lines += [f"let gap = {gap}", *run, *judge,
                      f'echo "{prompt} {kind} $&gap $&q_late $&q_end{words}" >> {sequence.FOUND}',
                      f"let {kind}_good = good", "destroy all"]
        lines += ["if (low_good eq 0) & (high_good eq 1)", "let steps = 0",
                  f"while (hi - lo gt {number(RESOLUTION)}) & (steps lt {sequence.MOST_STEPS})",
                  "let gap = (lo + hi) / 2", *run, *judge,
                  f'echo "{prompt} step $&gap $&q_late $&q_end{words}" >> {sequence.FOUND}',
                  "if good eq 1", "let hi = gap", "else", "let lo = gap", "end",
                  "destroy all", "let steps = steps + 1", "end", "end"]
        return lines

    title = f"{cell.name} push-out pad at {corner.name}"
    sweeps = pushout_sweeps(cell)
    return sequence.sweep_job(f"{corner.name}/{cell.name}/pushout", Path(folder) / "pushout",
                              bench(cell, corner, netlist, library_path, title), sweeps, RESOLUTION, after, weight=5)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass
class Figures:
    view_parts: dict          # keyword arguments of the Liberty cell view
    pushout: dict             # D edge: (boundary, pad) in s
    constraints: dict         # name: Result of every sweep


def window_leakage(cell, trial, label, supply):
    """Mean leakage current over a window, A: the state's ahead of its edge's midpoint, the next one's after.

    supply holds the current drawn from VDD by each (CLK, D, Q) state.
    The state is followed through the trial's edges, Q taking D at each
    rising CLK.
    """
    clock, data, _ = pins(cell)
    start, stop = trial.windows[label]
    levels, stored = {clock: trial.start[clock], data: trial.start[data]}, None
    events = sorted((edge.at, edge.ramp, pin) for pin, edges in trial.edges.items() for edge in edges)
    for at, ramp, pin in events:
        before = (levels[clock], levels[data], stored)
        levels[pin] = 1 - levels[pin]
        if pin == clock and levels[clock]:
            stored = levels[data]
        if abs(at - ramp / 2 - start) <= 1e-15:
            after = (levels[clock], levels[data], stored)
            if None in before or not start < at < stop:
                raise measure.MeasureError(f"{trial.name}, window {label}: no stored value ahead of its edge")
            for state in (before, after):
                if state not in supply:
                    raise measure.MeasureError(f"{trial.name}, window {label}: no leakage of the state "
                                               f"(CLK, D, Q) = {state}")
            return (supply[before] * (at - start) + supply[after] * (stop - at)) / (stop - start)
    raise measure.MeasureError(f"{trial.name}, window {label}: no edge starts the window")


def state_currents(cell, corner, data):
    """{(CLK, D, Q): current drawn from VDD in A} at the DC operating point of each state."""
    clock, data_pin, output = pins(cell)
    return {(state.inputs[clock], state.inputs[data_pin], state.shown[output]): current
            for state, current in sequence.state_supply(cell, corner, data, states(cell))}


def arc_figures(wave, cell, corner, trial, level, supply):
    """Delay, slew and energy of the Q edge, and the charge into CLK, for one measured clock edge."""
    clock, _, output = pins(cell)
    vdd = corner.vdd
    start, stop = trial.windows["edge"]
    middle = trial.edges[clock][-1].at
    time, q = wave["time"], wave[f"v({output.lower()})"]
    measure.settled(time, q, start, (1 - level) * vdd, vdd)
    measure.settled(time, q, stop, level * vdd, vdd)
    at, slew = measure.edge(time, q, bool(level), vdd, start, stop)
    energy, given = sequence.window_figures(wave, trial, "edge", clock, vdd,
                                            window_leakage(cell, trial, "edge", supply))
    if level:
        energy -= trial.load * vdd * vdd
    return at - middle, slew, energy, given / vdd


def passive_figures(wave, cell, corner, trial, supply):
    """{window: (energy in J, charge over swing in F)}, with Q checked at the end of every window."""
    clock, data, output = pins(cell)
    vdd, out = corner.vdd, {}
    for label, (start, stop) in trial.windows.items():
        measure.settled(wave["time"], wave[f"v({output.lower()})"], stop, STORED.get(label, 0) * vdd, vdd)
        pin = clock if label.startswith("clock") else data
        energy, given = sequence.window_figures(wave, trial, label, pin, vdd,
                                                window_leakage(cell, trial, label, supply))
        rising = "_rise_" in label
        out[label] = (energy, (given if rising else -given) / vdd)
    return out


def greatest(passive, *labels):
    """Energy by slew index, the greater over the windows named."""
    return np.array([max(passive[k][label][0] for label in labels) for k in sorted(passive)])


def constraint_tables(cell, vdd, found, kind):
    """(rise, fall) 3 by 3 tables in ns of setup or hold, with every Result."""
    size = len(CONSTRAINT_SLEWS)
    tables, results = {}, {}
    for rising in (True, False):
        values = np.zeros((size, size))
        for i in range(size):
            for j in range(size):
                sweep = (setup_sweep(cell, i, j, int(rising)) if kind == "setup" else hold_sweep(cell, i, j, rising))
                result = sequence.settle(sweep, found.get(sweep.label, []), vdd, RESOLUTION)
                if result.floored:
                    raise BisectionError(f"{sweep.label}: a setup or hold sweep has no least value")
                values[i, j] = result.value * 1e9
                results[sweep.label] = result
        tables[rising] = values
    return tables[True], tables[False], results


def width_tables(cell, vdd, found_high, found_low):
    """(high, low) least pulse widths in ns, the greater over both stored values."""
    out, results = [], {}
    for high_pulse, found in ((True, found_high), (False, found_low)):
        values = []
        for i in range(len(CONSTRAINT_SLEWS)):
            both = []
            for level in (1, 0):
                sweep = width_sweep(cell, i, high_pulse, level)
                result = sequence.settle(sweep, found.get(sweep.label, []), vdd, RESOLUTION)
                results[sweep.label] = result
                both.append(result.value)
            values.append(max(both) * 1e9)
        out.append(np.array(values))
    return out[0], out[1], results


def pushout_figures(cell, vdd, found, table_delay):
    """{D edge: (boundary, pad)} in s, from the push-out run."""
    out = {}
    for sweep in pushout_sweeps(cell):
        boundary = sequence.settle(sweep, found.get(sweep.label, []), vdd, RESOLUTION).value
        delays = {}
        for kind in ("reference", "far"):
            rows = found.get(f"{sweep.label}_{kind}", [])
            if len(rows) != 1:
                raise SpiceError(f"{sweep.label}: ngspice gave {len(rows)} {kind} delays, not one")
            _, gap, delays[kind], *values = rows[0]
            label = f"{sweep.label}_{kind}"
            pairs = sequence.latch_pairs(sweep, label, kind, gap, values)
            sequence.at_rails(sweep, label, kind, gap, pairs, vdd)
        share, least = FAR_AGREEMENT
        if abs(delays["reference"] - delays["far"]) > max(share * delays["far"], least):
            raise measure.MeasureError(f"{sweep.label}: CLK to Q is {delays['reference'] * 1e12:.4g} ps with D "
                                       f"{DATA_LEAD * 1e9:g} ns ahead and {delays['far'] * 1e12:.4g} ps with twice that; "
                                       "the delay tables' data lead is too short")
        table = table_delay[sweep.level]
        share, least = TABLE_AGREEMENT
        if abs(delays["reference"] - table) > max(share * table, least):
            raise measure.MeasureError(f"{sweep.label}: the push-out reference {delays['reference'] * 1e12:.4g} ps "
                                       f"is not the table's {table * 1e12:.4g} ps")
        prompt = prompt_value(sweep, found.get(f"{sweep.label}_prompt", []), vdd, boundary)
        out[edge_name(sweep.level)] = (boundary, prompt - boundary)
    return out


def prompt_value(sweep, rows, vdd, boundary):
    """Least gap at which Q is past half by the late time, from its trail.

    Every latch net must end each trial at a rail.
    """
    label = sweep.label + "_prompt"
    name = sequence.prefix(sweep, label)
    rail = sweep.level * vdd
    judged = []
    for kind, gap, q_late, q_end, *values in rows:
        pairs = sequence.latch_pairs(sweep, label, kind, gap, values)
        sequence.at_rails(sweep, label, kind, gap, pairs, vdd)
        past = q_late > vdd / 2 if sweep.level else q_late < vdd / 2
        judged.append((kind, gap, past and abs(q_end - rail) <= sequence.CAPTURED * vdd))
    if [row[0] for row in judged[:2]] != ["low", "high"]:
        raise BisectionError(f"{name}: the trail does not start with both bracket ends")
    (_, lo, low_good), (_, hi, high_good) = judged[:2]
    if abs(lo - boundary) > 1e-5 * max(abs(boundary), 1e-12) or not high_good:
        raise BisectionError(f"{name}: the gaps {lo * 1e12:.4g} and {hi * 1e12:.4g} ps do not bracket the "
                             f"{PUSHOUT:.0%} push-out point above the setup boundary {boundary * 1e12:.4g} ps")

    # Prompt already at the boundary: no pad
    if low_good:
        if len(judged) > 2:
            raise BisectionError(f"{name}: Q is prompt at the setup boundary, yet the bisection went on")
        return lo
    for kind, gap, good in judged[2:]:
        if kind != "step" or not lo < gap < hi:
            raise BisectionError(f"{name}: a {kind} at {gap * 1e12:.4g} ps lies outside the bracket")
        lo, hi = (lo, gap) if good else (gap, hi)
    if hi - lo > RESOLUTION + 1e-5 * max(abs(lo), abs(hi), 1e-12):
        raise BisectionError(f"{name}: the bisection stopped at {lo * 1e12:.4g} to {hi * 1e12:.4g} ps")
    return hi


@dataclass
class Edges:
    """Figures of the passive windows and the CLK to Q cases of one corner."""
    passive: dict             # slew index: {window: (energy in J, charge over swing in F)}
    tables: dict              # Arc table name: 5 by 5 array, ns and pJ
    clock_charges: list       # F, CLK's charge over swing in the middle cases
    clock_rise: np.ndarray    # J by slew index, CLK's internal energy
    clock_fall: np.ndarray


def edge_figures(cell, corner, results, lead=DATA_LEAD, quiet=FLOP_QUIET):
    """Passive windows and CLK to Q cases, each window's energy less the leakage of its states."""
    name = f"{corner.name}/{cell.name}"
    size = (len(comb.SLEWS), len(comb.KIT_LOADS))
    supply = state_currents(cell, corner, results[f"{name}/leakage"]["states.txt"])

    # Passive edges
    passive = {}
    for k in range(len(comb.SLEWS)):
        trial = passive_trial(cell, k, quiet)
        try:
            passive[k] = passive_figures(results[f"{name}/passive"][f"{trial.name}.txt"], cell, corner, trial, supply)
        except measure.MeasureError as problem:
            raise measure.MeasureError(f"{name}/passive, {trial.name}: {problem}") from None
    clock_rise = greatest(passive, "clock_rise_0", "clock_rise_1")
    clock_fall = greatest(passive, "clock_fall_0", "clock_fall_1")

    # CLK to Q
    tables = {key: np.zeros(size) for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                 "rise_energy", "fall_energy")}
    clock_charges = []
    for level in (1, 0):
        sense = edge_name(level)
        for case in comb.cases(cell):
            trial = arc_trial(cell, case, level, lead)
            try:
                delay, slew, energy, charge = arc_figures(
                    results[f"{name}/clock_q_{sense}"][f"{trial.name}.txt"], cell, corner, trial, level, supply)
            except measure.MeasureError as problem:
                raise measure.MeasureError(f"{name}/clock_q_{sense}, {trial.name}: {problem}") from None
            at = (case.slew, case.load)
            tables[f"cell_{sense}"][at] = delay * 1e9
            tables[f"{sense}_transition"][at] = slew * 1e9
            # The clock edge's own energy is on CLK
            tables[f"{sense}_energy"][at] = (energy - clock_rise[case.slew]) * 1e12
            if at == comb.MIDDLE:
                clock_charges.append(charge)
    return Edges(passive, tables, clock_charges, clock_rise, clock_fall)


def pin_power(cell, edges):
    """Internal power of CLK and of D with CLK low and high, pJ."""
    clock, data, _ = pins(cell)
    passive = edges.passive
    by_window = {label: np.array([passive[k][label][0] for k in sorted(passive)]) * 1e12
                 for label in ("data_rise_open", "data_fall_open", "data_rise_shut", "data_fall_shut")}
    return [PinPower(clock, "", edges.clock_rise * 1e12, edges.clock_fall * 1e12),
            PinPower(data, f"!{clock}", by_window["data_rise_open"], by_window["data_fall_open"]),
            PinPower(data, clock, by_window["data_rise_shut"], by_window["data_fall_shut"])]


def reduce(cell, corner, results):
    """The Liberty cell view parts, the push-out pad and every constraint Result of one corner."""
    clock, data, output = pins(cell)
    vdd = corner.vdd
    name = f"{corner.name}/{cell.name}"
    edges = edge_figures(cell, corner, results)
    passive, tables, clock_charges = edges.passive, edges.tables, edges.clock_charges
    arc = Arc(clock, output, "non_unate", **tables, kind="rising_edge")

    # Capacitance at the middle slew in pF, the greatest over the states
    middle = {label: farads * 1e12 for label, (_, farads) in passive[comb.MIDDLE[0]].items()}
    clock_charges = [farads * 1e12 for farads in clock_charges]
    capacitance = {
        clock: comb.pin_capacitance(f"{cell.name}/{clock}", [
            (max(middle["clock_rise_0"], middle["clock_rise_1"], *clock_charges),
             max(middle["clock_fall_0"], middle["clock_fall_1"]))]),
        data: comb.pin_capacitance(f"{cell.name}/{data}", [
            (middle["data_rise_open"], middle["data_fall_open"]),
            (middle["data_rise_shut"], middle["data_fall_shut"])]),
    }

    # Constraints
    nets = latch(cell)
    found = {table: sequence.read_found(results[f"{name}/{table}"][sequence.FOUND], f"{name}/{table}", nets)
             for table in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "width_high", "width_low", "pushout")}
    setup_rise, setup_fall, setup_results = constraint_tables(cell, vdd, {**found["setup_rise"], **found["setup_fall"]}, "setup")
    hold_rise, hold_fall, hold_results = constraint_tables(cell, vdd, {**found["hold_rise"], **found["hold_fall"]}, "hold")
    width_high, width_low, width_results = width_tables(cell, vdd, found["width_high"], found["width_low"])
    slews = tuple(CONSTRAINT_SLEWS)
    constraints = [
        Constraint(data, clock, "setup_rising", setup_rise, setup_fall, slews, slews),
        Constraint(data, clock, "hold_rising", hold_rise, hold_fall, slews, slews),
        Constraint(clock, clock, "min_pulse_width", width_high, width_low, slews),
    ]

    # Push-out pad, against the table's own delay
    table_delay = {1: tables["cell_rise"][PUSHOUT_POINT] * 1e-9, 0: tables["cell_fall"][PUSHOUT_POINT] * 1e-9}
    pushout = pushout_figures(cell, vdd, found["pushout"], table_delay)

    # Internal energy of input edges
    power = pin_power(cell, edges)

    # Leakage
    leaking = sequence.state_leakage(cell, corner, results[f"{name}/leakage"]["states.txt"], states(cell))
    leakage = {liberty.when({**state.inputs, output: state.shown[output]}): power_pw for state, power_pw in leaking}

    parts = dict(leakage=leakage, functions=dict(cell.functions), capacitance=capacitance, arcs=[arc],
                 slews=comb.SLEWS, loads=comb.loads(cell), storage=cell.storage, constraints=constraints,
                 pin_power=power, clocks=(clock,))
    return Figures(parts, pushout, {**setup_results, **hold_results, **width_results})

