# ----------------------------------------------------------------------------
# statetable.py    C-element arcs, input energy and held-state leakage
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from apsel import library
from apsel.characterise import combinational as comb, liberty, measure, sequence
from apsel.characterise.combinational import Arc
from apsel.characterise.liberty import PinPower
from apsel.characterise.sequence import Bench, Edge, State, Trial
from apsel.characterise.sequential import LOAD_AT, QUICK, QUIET, light, quiet_edges, settle

SLOTS = 4

# Passive sequence of one input (role "pin" or "other"), from both low
PASSIVE = (("pin", "rise_quiet"), ("pin", "fall_held_high"), ("other", None), ("pin", None),
           ("pin", "fall_other_high"))
SHOWN = {"rise_quiet": 1, "fall_held_high": 1, "fall_other_high": 0}


def other_of(cell, pin):
    (other,) = [p for p in cell.inputs if p != pin]
    return other


def edge_name(rising):
    return "rise" if rising else "fall"


def bench(cell, corner, netlist, library_path, title):
    return Bench(cell, corner, netlist, library_path, {pin: SLOTS for pin in cell.inputs}, title)


def check(cell):
    """Error unless the cell is an inverting C-element of two inputs."""
    table = cell.storage
    ok = len(cell.inputs) == 2 and len(cell.outputs) == 1 and cell.functions[cell.outputs[0]] == library.STATE
    for level, held in ((a, h) for a in (0, 1) for h in (0, 1)):
        ok = ok and table.next(dict(zip(table.inputs, (level, level))), held) == 1 - level
        ok = ok and table.next(dict(zip(table.inputs, (level, 1 - level))), held) == held
    if not ok:
        raise library.LibraryError(f"{cell.name}: only an inverting C-element of two inputs is characterised here")


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

def arc_trial(cell, pin, case, rising):
    """The other input moves first and Y holds, then pin moves and Y follows it, inverted."""
    other = other_of(cell, pin)
    level = 0 if rising else 1
    at = LOAD_AT + QUICK / 2 + QUIET + case.ramp / 2
    stop = at + case.ramp / 2 + settle(cell, case.capacitance)
    return Trial(f"arc_{case.slew}_{case.load}_{edge_name(rising)}", {pin: level, other: level},
                 {other: [Edge(LOAD_AT, QUICK)], pin: [Edge(at, case.ramp)]},
                 case.capacitance, stop, sequence.STEP, {"edge": (at - case.ramp / 2, stop)})


def passive_trial(cell, pin, index):
    """Edges of pin that leave Y alone: rising and falling with the other input low, falling with it high."""
    other = other_of(cell, pin)
    edges, windows, end = quiet_edges(PASSIVE, {"pin": pin, "other": other}, comb.ramp(comb.SLEWS[index]))
    return Trial(f"passive_{pin}_{index}", {pin: 0, other: 0}, edges, light(cell), end, sequence.STEP, windows)


def states(cell):
    """Both equal input states, and each unequal one with both held values of Y."""
    output, (first, second) = cell.outputs[0], cell.inputs
    out = []
    for a in (0, 1):
        for b in (0, 1):
            if a == b:
                out.append(State({first: a, second: b}, {output: 1 - a}, {}))
            else:
                out += [State({first: a, second: b}, {output: held}, {output: held}) for held in (0, 1)]
    return out


def jobs(cell, corner, netlist, library_path, folder):
    check(cell)
    folder = Path(folder)
    name = f"{corner.name}/{cell.name}"
    out = [sequence.states_job(cell, corner, netlist, library_path, folder, states(cell))]
    for pin in cell.inputs:
        trials = [arc_trial(cell, pin, case, rising) for case in comb.cases(cell) for rising in (True, False)]
        out.append(sequence.trials_job(f"{name}/{pin}", folder / pin,
                                       bench(cell, corner, netlist, library_path, f"{cell.name} {pin} arcs at {corner.name}"),
                                       trials, weight=3))
    trials = [passive_trial(cell, pin, k) for pin in cell.inputs for k in range(len(comb.SLEWS))]
    out.append(sequence.trials_job(f"{name}/passive", folder / "passive",
                                   bench(cell, corner, netlist, library_path, f"{cell.name} passive edges at {corner.name}"),
                                   trials, weight=2))
    return out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def arc_figures(wave, cell, corner, pin, trial, rising):
    """Delay, slew and energy of the Y edge, and the charge into pin, for one edge of pin."""
    output = cell.outputs[0]
    vdd = corner.vdd
    start, stop = trial.windows["edge"]
    time, y = wave["time"], wave[f"v({output.lower()})"]
    before, after = (vdd, 0.0) if rising else (0.0, vdd)
    measure.settled(time, y, start, before, vdd)
    measure.settled(time, y, stop, after, vdd)
    at, slew = measure.edge(time, y, not rising, vdd, start, stop)
    energy, given = sequence.window_figures(wave, trial, "edge", pin, vdd)
    if not rising:
        energy -= trial.load * vdd * vdd
    middle = trial.edges[pin][-1].at
    return at - middle, slew, energy, (given if rising else -given) / vdd


def passive_figures(wave, cell, corner, pin, trial):
    """{window: (energy in J, charge over swing in F)}, with Y checked at the end of every window."""
    output = cell.outputs[0]
    vdd, out = corner.vdd, {}
    for label, (start, stop) in trial.windows.items():
        measure.settled(wave["time"], wave[f"v({output.lower()})"], stop, SHOWN[label] * vdd, vdd)
        energy, given = sequence.window_figures(wave, trial, label, pin, vdd)
        out[label] = (energy, (given if label.startswith("rise") else -given) / vdd)
    return out


def reduce(cell, corner, results):
    """Parts of the Liberty cell view of one corner."""
    check(cell)
    output = cell.outputs[0]
    name = f"{corner.name}/{cell.name}"
    size = (len(comb.SLEWS), len(comb.KIT_LOADS))
    arcs, capacitance, power = [], {}, []
    for pin in cell.inputs:
        other = other_of(cell, pin)
        tables = {key: np.zeros(size) for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                                     "rise_energy", "fall_energy")}
        charges = {True: [], False: []}
        for case in comb.cases(cell):
            for rising in (True, False):
                trial = arc_trial(cell, pin, case, rising)
                try:
                    delay, slew, energy, charge = arc_figures(results[f"{name}/{pin}"][f"{trial.name}.txt"],
                                                              cell, corner, pin, trial, rising)
                except measure.MeasureError as problem:
                    raise measure.MeasureError(f"{name}/{pin}, {trial.name}: {problem}") from None
                sense = edge_name(not rising)
                at = (case.slew, case.load)
                tables[f"cell_{sense}"][at] = delay * 1e9
                tables[f"{sense}_transition"][at] = slew * 1e9
                tables[f"{sense}_energy"][at] = energy * 1e12
                if at == comb.MIDDLE:
                    charges[rising].append(charge * 1e12)
        arcs.append(Arc(pin, output, "negative_unate", **tables))

        passive = {}
        for k in range(len(comb.SLEWS)):
            trial = passive_trial(cell, pin, k)
            try:
                passive[k] = passive_figures(results[f"{name}/passive"][f"{trial.name}.txt"], cell, corner, pin, trial)
            except measure.MeasureError as problem:
                raise measure.MeasureError(f"{name}/passive, {trial.name}: {problem}") from None
        middle = {label: farads * 1e12 for label, (_, farads) in passive[comb.MIDDLE[0]].items()}
        capacitance[pin] = comb.pin_capacitance(f"{cell.name}/{pin}", [
            (max(middle["rise_quiet"], *charges[True]),
             max(middle["fall_held_high"], middle["fall_other_high"], *charges[False]))])
        # Input edges that never move Y, so that no edge is counted twice
        power += [PinPower(pin, f"!{other}", np.array([passive[k]["rise_quiet"][0] for k in passive]) * 1e12, None),
                  PinPower(pin, other, None, np.array([passive[k]["fall_other_high"][0] for k in passive]) * 1e12)]

    leaking = sequence.state_leakage(cell, corner, results[f"{name}/leakage"]["states.txt"], states(cell))
    leakage = {liberty.when(state.when(cell.outputs)): pw for state, pw in leaking}
    return dict(leakage=leakage, functions=dict(cell.functions), capacitance=capacitance, arcs=arcs,
                slews=comb.SLEWS, loads=comb.loads(cell), storage=cell.storage, pin_power=power)
