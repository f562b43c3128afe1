# ----------------------------------------------------------------------------
# crossing.py    Flip-flop constraints against the slow-corner Liberty
# ----------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from apsel import library
from apsel.characterise import corners as cornerlib, liberty, measure, sequence, sequential, spice
from apsel.characterise.spice import SpiceError
from apsel.verilog import VerilogError, arc, limit

CELL = "aplv_dffpg"
LIBERTY = "lib/apsel_ss.lib"     # the slow-corner Liberty
FIGURE = "margin_ps"             # setup and pulse widths: crossing.margin_ps
HOLD_FIGURE = "hold_margin_ps"   # hold: crossing.hold_margin_ps
INDEX = sequential.CONSTRAINT_MIDDLE

# Allowance of the requirements: 5 % of the Liberty value or 2 ps, the larger
SHARE = 0.05
LEAST = 2e-12

# Before the C-element sensed both weak levels with long nMOS devices, a write
# through the filter took 3.2 ns at ss, 1.08 V, 25 C (6.8 ns at -40 C), so
# every sweep reaches well past the characteriser's. A trial 1 ps past the
# setup boundary at ss, 25 C left m1 at mid-rail 8 ns after the clock edge
# and resolved 22 ns after it, hence the long waits.
REACH = sequential.Reach(span=4e-9, wait=30e-9, write=5e-9, written=8e-9, lead=8e-9, pulse_wait=30e-9)

# Study points: every crossing of these with tt, ss and ff transistors
SUPPLIES = (1.08, 1.20)          # V
TEMPERATURES = (25.0, 125.0)     # C
PROCESSES = ("tt", "ss", "ff")

# (kind, edge): the Liberty's timing type and table of each figure
KINDS = {("setup", "rise"): ("setup_rising", "rise_constraint"), ("setup", "fall"): ("setup_rising", "fall_constraint"),
         ("hold", "rise"): ("hold_rising", "rise_constraint"), ("hold", "fall"): ("hold_rising", "fall_constraint"),
         ("width", "high"): ("min_pulse_width", "rise_constraint"),
         ("width", "low"): ("min_pulse_width", "fall_constraint")}


class CrossingError(Exception):
    """An input or a result that the crossing bench can't use."""


@dataclass(frozen=True)
class Figure:
    kind: str           # setup, hold or width
    edge: str           # rise or fall of D, high or low pulse
    measured: float     # s
    limit: float        # s, the Liberty's value

    @property
    def allowance(self):
        return max(SHARE * abs(self.limit), LEAST)

    @property
    def margin(self):
        """Liberty value and allowance less the measured value; negative is worse than the Liberty."""
        return self.limit + self.allowance - self.measured

    def __str__(self):
        return (f"{self.kind} {self.edge}: {self.measured * 1e12:.1f} ps against {self.limit * 1e12:.1f} ps, "
                f"margin {self.margin * 1e12:.1f} ps")


def least(figures):
    figures = list(figures)
    if not figures:
        raise CrossingError("no figure to judge")
    for figure in figures:
        for value in (figure.measured, figure.limit):
            if not (isinstance(value, float) and math.isfinite(value)):
                raise CrossingError(f"{figure.kind} {figure.edge}: a value of {value!r} s can't be judged")
    return min(figures, key=lambda figure: figure.margin)


# ----------------------------------------------------------------------------
# Slow-corner Liberty
# ----------------------------------------------------------------------------

def limits(path, cell_name=CELL):
    """{(kind, edge): s} at the middle entry of each constraint table of the cell."""
    try:
        group = liberty.read(path).one("cell", cell_name)
        cell = library.cell(cell_name)
        clock, data = cell.storage.clock, cell.storage.data
        out = {}
        for (kind, edge), (timing_type, table) in KINDS.items():
            pin = clock if kind == "width" else data
            timing = arc(group, pin, clock, path, cell, timing_type)
            index = liberty.vector(timing.one(table))[0] if kind == "width" else liberty.table(timing.one(table))[0]
            if not math.isclose(index[INDEX[0]], sequential.CONSTRAINT_SLEWS[INDEX[0]], rel_tol=1e-6):
                raise CrossingError(f"{path}: the {timing_type} {table} of {cell_name} has the middle index "
                                    f"{index[INDEX[0]]} ns, not {sequential.CONSTRAINT_SLEWS[INDEX[0]]} ns")
            out[(kind, edge)] = limit(timing, table, INDEX) * 1e-9
    except (liberty.LibertyError, VerilogError, library.LibraryError) as problem:
        raise CrossingError(f"{path}: {problem}") from None
    return out


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def sweeps(cell, reach=REACH):
    """{(kind, edge): [Sweep]} at the middle entry; a pulse width is swept for both stored values."""
    i, j = INDEX
    return {("setup", "rise"): [sequential.setup_sweep(cell, i, j, 1, reach=reach)],
            ("setup", "fall"): [sequential.setup_sweep(cell, i, j, 0, reach=reach)],
            ("hold", "rise"): [sequential.hold_sweep(cell, i, j, True, reach=reach)],
            ("hold", "fall"): [sequential.hold_sweep(cell, i, j, False, reach=reach)],
            ("width", "high"): [sequential.width_sweep(cell, i, True, level, reach=reach) for level in (1, 0)],
            ("width", "low"): [sequential.width_sweep(cell, i, False, level, reach=reach) for level in (1, 0)]}


def jobs(cell, corner, netlist, folder, models=None, reach=REACH, keys=None):
    """One ngspice job a sweep, each in a folder of its own."""
    library_path = None if models else cornerlib.models()[0]
    out = []
    for key, found in sweeps(cell, reach).items():
        if keys is not None and key not in keys:
            continue
        for sweep in found:
            title = f"{cell.name} {sweep.label} at {corner.name}"
            bench = sequential.bench(cell, corner, netlist, library_path, title, models)
            out.append(sequence.sweep_job(f"{corner.name}/{sweep.label}", Path(folder) / corner.name / sweep.label,
                                          bench, [sweep], sequential.RESOLUTION))
    return out


def values(cell, corner, results, reach=REACH, keys=None):
    """{(kind, edge): s}: each sweep settled from its trail, the greater pulse width of both stored values."""
    out = {}
    for key, found in sweeps(cell, reach).items():
        if keys is not None and key not in keys:
            continue
        settled = []
        for sweep in found:
            name = f"{corner.name}/{sweep.label}"
            if name not in results:
                raise CrossingError(f"no result of {name}")
            rows = sequence.read_found(results[name][sequence.FOUND], name, sweep.latch).get(sweep.label, [])
            settled.append(sequence.settle(sweep, rows, corner.vdd, sequential.RESOLUTION).value)
        out[key] = max(settled)
    return out


def measure_point(cell, corner, netlist, folder, models=None, workers=None, reach=REACH, keys=None):
    """Every figure of one point, s, and the CPU seconds of its runs."""
    if not Path(netlist).is_file():
        raise CrossingError(f"no netlist of {cell.name}: {netlist}")
    cpu = {}
    results = spice.run_all(jobs(cell, corner, netlist, folder, models, reach, keys), workers, cpu)
    return values(cell, corner, results, reach, keys), sum(cpu.values())


def judged(found, bounds):
    missing = [key for key in found if key not in bounds]
    if missing:
        raise CrossingError(f"the Liberty gives no {', '.join(' '.join(key) for key in missing)}")
    return [Figure(kind, edge, found[(kind, edge)], bounds[(kind, edge)]) for kind, edge in found]


def split(figures):
    """Setup and pulse widths, which the slow corner bounds, apart from hold."""
    return {FIGURE: [f for f in figures if f.kind != "hold"], HOLD_FIGURE: [f for f in figures if f.kind == "hold"]}


# ----------------------------------------------------------------------------
# Bench and study
# ----------------------------------------------------------------------------

def number_from(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CrossingError(f"no {what}: {text!r}") from None
    if not math.isfinite(value):
        raise CrossingError(f"the {what} {text!r} is not finite")
    return value


def bench(args):
    if not args.header or not Path(args.header).is_file():
        raise CrossingError(f"no model header: {args.header}")
    if not args.corner:
        raise CrossingError("no corner label (SIGNOFF_CORNER or --corner)")
    vdd = number_from(args.vdd, "supply voltage (SIGNOFF_VDD or --vdd)")
    temp = number_from(args.temp, "temperature (SIGNOFF_TEMP or --temp)")
    if vdd <= 0:
        raise CrossingError(f"the supply {args.vdd!r} V is not positive")
    bounds = limits(args.liberty)
    # The header brings the models, so the process only labels the runs
    corner = cornerlib.Corner(f"{args.corner}_{temp:g}C", args.process or "tt", vdd, temp)
    found, seconds = measure_point(library.cell(CELL), corner, args.netlist, args.work, args.header, args.workers or None)
    figures = judged(found, bounds)
    for figure in figures:
        print(f"* {figure}")
    print(f"* against {args.liberty}; {seconds:.1f} s of CPU in ngspice")
    for name, group in split(figures).items():
        worst = least(group)
        print(f"* least {name}: {worst.kind} {worst.edge}")
        print(f"{name} = {worst.margin * 1e12:.1f}")


def study(args):
    cell = library.cell(CELL)
    bounds = limits(args.liberty)
    print(f"{CELL} at the middle constraint entry against {args.liberty} (allowance {SHARE:.0%} or "
          f"{LEAST * 1e12:.0f} ps), ps")
    print("| Process | VDD (V) | T (C) | " + " | ".join(f"{k} {e}" for k, e in KINDS) + " | Setup and width margin | Hold margin |")
    print("|---|---|---|" + "---|" * (len(KINDS) + 2))
    for process, vdd, temp in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES):
        corner = cornerlib.Corner(f"{process}_{vdd:g}V_{temp:g}C", process, vdd, temp)
        found, seconds = measure_point(cell, corner, args.netlist, args.work, None, args.workers or None)
        figures = judged(found, bounds)
        cells = " | ".join(f"{figure.measured * 1e12:.1f}" for figure in figures)
        margins = " | ".join(f"{worst.margin * 1e12:.1f} ({worst.kind} {worst.edge})"
                             for worst in (least(group) for group in split(figures).values()))
        print(f"| {process} | {vdd:.2f} | {temp:g} | {cells} | {margins} |", flush=True)
        print(f"* {corner.name}: {seconds:.1f} s of CPU", file=sys.stderr, flush=True)
    print("| Liberty | | | " + " | ".join(f"{bounds[key] * 1e12:.1f}" for key in KINDS) + " | | |")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.crossing",
                                     description=f"Setup, hold and pulse widths of {CELL} against the slow-corner Liberty")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", f"build/extracted/{CELL}.spice"),
                        help=f"extracted {CELL} ($SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply, V ($SIGNOFF_VDD)")
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"), help="temperature, C ($SIGNOFF_TEMP)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner label ($SIGNOFF_CORNER)")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"), help="process ($SIGNOFF_PROCESS)")
    parser.add_argument("--liberty", default=LIBERTY, help="the slow-corner Liberty")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/crossing"), help="run folders")
    parser.add_argument("--workers", type=int, default=0, help="processes; default: one a core")
    parser.add_argument("--study", action="store_true",
                        help="every crossing of 1.08 and 1.2 V, 25 and 125 C, tt, ss and ff, with the kit's models")
    args = parser.parse_args(argv)
    try:
        study(args) if args.study else bench(args)
    except (CrossingError, SpiceError, measure.MeasureError, cornerlib.CornerError, OSError) as problem:
        print(f"apsel.studies.crossing: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
