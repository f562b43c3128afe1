# ----------------------------------------------------------------------------
# combinational.py    Arcs, capacitance, energy and leakage of logic cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apsel import library
from apsel.characterise import measure
from apsel.characterise.spice import Job, SpiceError, header, number, subckt_ports

# Index values: five of the kit's seven, input slew in ns and load in pF.
# The loads are scaled by the cell's drive.
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)

# Table point of pin capacitance and of the Verilog delays
MIDDLE = (2, 2)

# Share of the full ramp that the 20 % to 80 % slew covers
RAMP_SHARE = measure.SLEW_HIGH - measure.SLEW_LOW

START = 50e-12              # s, first input edge
SETTLE_BASE = 1e-9          # s, output settling allowance
SETTLE_PER_FARAD = 4e4      # s/F, for a drive of 1; about nine time constants at ss
STEP_SHARE = 0.02           # largest time step as a share of the input ramp
STEP_MIN, STEP_MAX = 0.5e-12, 10e-12


def loads(cell):
    return tuple(float(f"{load * cell.drive:.4g}") for load in KIT_LOADS)


def ramp(slew_ns):
    """Full 0 to VDD ramp, s, for a 20 % to 80 % slew index."""
    return slew_ns * 1e-9 / RAMP_SHARE


@dataclass(frozen=True)
class Case:
    slew: int            # index into SLEWS
    load: int            # index into the loads
    ramp: float          # s
    capacitance: float   # F
    stop: float          # s

    def file(self, rising):
        return f"case_{self.slew}_{self.load}_{'rise' if rising else 'fall'}.txt"


def cases(cell):
    out = []
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads(cell)):
            full = ramp(slew)
            settle = SETTLE_BASE + SETTLE_PER_FARAD * load * 1e-12 / cell.drive
            out.append(Case(i, j, full, load * 1e-12, START + full + settle))
    return out


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def circuit(cell, ports, sources):
    """Instance, supplies, a source on every input and a load on every output."""
    missing = [p for p in (*cell.inputs, *cell.outputs, *library.SUPPLIES) if p not in ports]
    if missing:
        raise SpiceError(f"the netlist of {cell.name} lacks the ports {', '.join(missing)}")
    lines = [f"xdut {' '.join(p.lower() for p in ports)} {cell.name}", "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 {sources[pin]}" for pin in cell.inputs]
    lines += [f"c{pin.lower()} {pin.lower()} 0 {{cl}}" for pin in cell.outputs]
    return lines


def side_name(pin, side):
    return pin + "".join(f"_{p}{v}" for p, v in sorted(side.items()))


def arc_job(cell, corner, netlist, library_path, folder, pin, side):
    """Every table case of one input pin under one side state, in one ngspice run.

    Each input edge starts from the DC operating point, so a stacked cell's
    inner nodes start where leakage leaves them, not where the last edge did.
    """
    ports = subckt_ports(netlist, cell.name)
    table = cases(cell)
    first = table[0]
    params = {"start": START, "ramp": first.ramp, "cl": first.capacitance, "low": 0, "high": corner.vdd}
    sources = {p: "{vdd}" if side.get(p) else "0" for p in cell.inputs}
    sources[pin] = "pwl(0 {low} {start} {low} {start+ramp} {high})"
    label = side_name(pin, side)
    lines = [header(f"{cell.name} {label} arcs at {corner.name}", corner, netlist, library_path, params)]
    lines += circuit(cell, ports, sources)
    vectors = " ".join([f"v({p.lower()})" for p in (*cell.inputs, *cell.outputs)] +
                       ["i(vvdd)", f"i(v{pin.lower()})"])
    lines.append(".control")
    outputs = []
    for case in table:
        step = min(max(case.ramp * STEP_SHARE, STEP_MIN), STEP_MAX)
        for rising in (True, False):
            low, high = (0, corner.vdd) if rising else (corner.vdd, 0)
            outputs.append(case.file(rising))
            lines += [f"alterparam low={number(low)}", f"alterparam high={number(high)}",
                      f"alterparam ramp={number(case.ramp)}", f"alterparam cl={number(case.capacitance)}", "reset",
                      f"tran {number(step)} {number(case.stop)} 0 {number(step)}",
                      f"wrdata {case.file(rising)} {vectors}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return Job(f"{corner.name}/{cell.name}/{label}", Path(folder) / label, "\n".join(lines), outputs)


def leakage_job(cell, corner, netlist, library_path, folder):
    """DC operating point in every input state, in one ngspice run."""
    ports = subckt_ports(netlist, cell.name)
    params = {"cl": 1e-15, **{f"in_{p.lower()}": 0 for p in cell.inputs}}
    lines = [header(f"{cell.name} leakage at {corner.name}", corner, netlist, library_path, params)]
    lines += circuit(cell, ports, {p: f"{{in_{p.lower()}}}" for p in cell.inputs})
    vectors = " ".join(["i(vvdd)", "v(vdd)"] + [f"v({p.lower()})" for p in cell.outputs]
                       + [f"i(v{p.lower()})" for p in cell.inputs])
    lines.append(".control")
    outputs = []
    for k, state in enumerate(library.states(cell.inputs)):
        lines += [f"alterparam in_{pin.lower()}={number(bit * corner.vdd)}" for pin, bit in state.items()]
        name = f"state_{k}.txt"
        outputs.append(name)
        lines += ["reset", "op", f"wrdata {name} {vectors}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return Job(f"{corner.name}/{cell.name}/leakage", Path(folder) / "leakage", "\n".join(lines), outputs)


def arcs_of(cell):
    """(output, pin, side state) of every arc run."""
    out = []
    for output, function in cell.functions.items():
        for pin in library.variables(function):
            others = [p for p in cell.inputs if p != pin]
            out += [(output, pin, side) for side in library.sensitising(function, pin, others)]
    return out


def jobs(cell, corner, netlist, library_path, folder):
    out = [leakage_job(cell, corner, netlist, library_path, folder)]
    names = set()
    for _, pin, side in arcs_of(cell):
        if side_name(pin, side) not in names:
            names.add(side_name(pin, side))
            out.append(arc_job(cell, corner, netlist, library_path, folder, pin, side))
    return out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    cell_rise: np.ndarray        # ns
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray
    rise_energy: np.ndarray      # pJ
    fall_energy: np.ndarray
    kind: str = "combinational"  # Liberty timing_type


def edge_figures(wave, cell, corner, case, pin, output, side, rising):
    """Delay, slew and energy of the output edge, and the charge into pin, for one input edge."""
    vdd = corner.vdd
    time, supply, source = wave["time"], -wave["i(vvdd)"], -wave[f"i(v{pin.lower()})"]
    out = wave[f"v({output.lower()})"]
    function = cell.functions[output]
    before = library.evaluate(function, {**side, pin: int(not rising)}) * vdd
    after = library.evaluate(function, {**side, pin: int(rising)}) * vdd
    output_rises = after > before

    measure.settled(time, out, START, before, vdd)
    measure.settled(time, out, case.stop, after, vdd)
    at, slew = measure.edge(time, out, output_rises, vdd, START, case.stop)

    leaking = (measure.value_at(time, supply, START) + measure.value_at(time, supply, case.stop)) / 2
    energy = measure.internal_energy(measure.charge(time, supply, START, case.stop), vdd,
                                     leaking, case.stop - START, case.capacitance, output_rises)
    pin_charge = measure.charge(time, source, START, case.stop) / vdd
    if not rising:
        pin_charge = -pin_charge
    figures = {"delay": at - (START + case.ramp / 2), "slew": slew, "energy": energy}
    return output_rises, figures, pin_charge


def reduce(cell, corner, results):
    """Arcs and pin capacitances of one cell from the outputs of its arc jobs."""
    size = (len(SLEWS), len(KIT_LOADS))
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")
    by_arc, charges = {}, {}
    for output, pin, side in arcs_of(cell):
        name = f"{corner.name}/{cell.name}/{side_name(pin, side)}"
        figures = {key: np.zeros(size) for key in keys}
        for case in cases(cell):
            at = (case.slew, case.load)
            pin_charges = {}
            for rising in (True, False):
                wave = results[name][case.file(rising)]
                try:
                    output_rises, edge, pin_charges[rising] = edge_figures(
                        wave, cell, corner, case, pin, output, side, rising)
                except measure.MeasureError as problem:
                    raise measure.MeasureError(f"{name}, {case.file(rising)}: {problem}") from None
                sense = "rise" if output_rises else "fall"
                figures[f"cell_{sense}"][at] = edge["delay"] * 1e9
                figures[f"{sense}_transition"][at] = edge["slew"] * 1e9
                figures[f"{sense}_energy"][at] = edge["energy"] * 1e12
            if at == MIDDLE:
                charges.setdefault(pin, []).append((pin_charges[True] * 1e12, pin_charges[False] * 1e12))
        by_arc.setdefault((output, pin), []).append(figures)

    arcs = []
    for (output, pin), states in by_arc.items():
        others = [p for p in cell.inputs if p != pin]
        worst = {key: measure.slowest([f[key] for f in states]) for key in keys}
        arcs.append(Arc(pin, output, library.sense(cell.functions[output], pin, others), **worst))
    return arcs, {pin: pin_capacitance(f"{cell.name}/{pin}", pairs) for pin, pairs in charges.items()}


def pin_capacitance(name, pairs):
    """Greatest (rise, fall) capacitance over the side states, pF."""
    if not pairs:
        raise measure.MeasureError(f"{name}: no capacitance was measured")
    rise, fall = max(p[0] for p in pairs), max(p[1] for p in pairs)
    if not (rise > 0 and fall > 0):
        raise measure.MeasureError(f"{name}: the pin's charge has the wrong sign ({rise:.4g}, {fall:.4g} pF)")
    return rise, fall


def leakage(cell, corner, outputs):
    """{state index: (state, power in pW)}, each state checked against the function."""
    out = {}
    for k, state in enumerate(library.states(cell.inputs)):
        data = outputs[f"state_{k}.txt"]
        for pin, function in cell.functions.items():
            level = float(data[f"v({pin.lower()})"][0])
            rail = library.evaluate(function, state) * corner.vdd
            if abs(level - rail) > measure.SETTLE * corner.vdd:
                raise measure.MeasureError(f"{cell.name} in state {state}: {pin} is at {level:.4g} V, "
                                           f"not {rail:.4g} V as {function!r} says")
        # Every source counts: an input held high feeds its gate's leakage
        power = -float(data["i(vvdd)"][0]) * corner.vdd
        power -= sum(bit * corner.vdd * float(data[f"i(v{pin.lower()})"][0]) for pin, bit in state.items())
        power *= 1e12
        if power < 0:
            raise measure.MeasureError(f"{cell.name} in state {state}: the supply takes current in ({power:.4g} pW)")
        out[k] = (state, power)
    return out
