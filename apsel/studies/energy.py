# ----------------------------------------------------------------------------
# energy.py    Flip-flop clock edge energy against the Liberty
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apsel import library
from apsel.characterise import combinational as comb, corners as cornerlib, liberty, measure, sequential, spice

CELL = "aplv_dffpg"
CLOCK, OUTPUT = "CLK", "Q"
LIBERTY = "lib/apsel_{corner}.lib"
LOG = "run.log"
FIGURE = "error_pct"

# A level within this share of the supply of a rail has settled
SETTLED = 0.1

# The supply current ahead of the edge has settled when its means over the
# two nanoseconds before the edge differ by no more than this. 5 nA over a
# 16 ns window at 1.2 V is 0.1 fJ, 0.5 % of the edge's energy.
DRIFT = 5e-9                 # A

# Copy of the deck: (energy figure, Q's Liberty table, Q ahead of the edge)
COPIES = {0: ("store0_fj", "fall_power", 1), 1: ("store1_fj", "rise_power", 0)}
AHEAD = ("m1", "m2", "dl", "gd", "gdb", "gdp", "c1", "c1b")    # the write's nets
AFTER = ("m1", "c1", "s1", "s2")                              # the latches' nets
POINT = ("slew_ns", "load_pf", "supply_v")

# Study: D ahead of the measured clock edge, and the quiet after each
# passive edge, long enough for every write through the filter to finish
STUDY_LEAD = 8e-9            # s
STUDY_SHARE = 5.0            # %, the Liberty's agreement with a second simulation


class EnergyError(Exception):
    """A log, a Liberty or a level that the energy bench can't use."""


@dataclass(frozen=True)
class Edge:
    stored: int              # value that the clock edge stores
    measured: float          # fJ, from the deck
    entry: float             # fJ, CLK's rise_power and Q's entry at the point

    @property
    def error(self):
        """Liberty entry against the measured energy, %."""
        if self.measured == 0:
            raise EnergyError(f"the clock edge that stores {self.stored} measured 0 fJ, so no share can be taken")
        return 100 * abs(self.entry - self.measured) / abs(self.measured)

    def __str__(self):
        return (f"clock edge storing {self.stored}: {self.measured:.3f} fJ measured, {self.entry:.3f} fJ in the "
                f"Liberty, {self.error:.2f} %")


# ----------------------------------------------------------------------------
# The deck's log
# ----------------------------------------------------------------------------

def names():
    out = list(POINT)
    for copy, (figure, _, _) in COPIES.items():
        out += [figure, f"ahead{copy}", f"early{copy}", f"start{copy}_q", f"stop{copy}_q"]
        out += [f"start{copy}_{net}" for net in AHEAD] + [f"stop{copy}_{net}" for net in AFTER]
    return out


def read_log(path):
    """{name: value} of every figure that the deck measures; each once and finite."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no log of the deck: {path}")
    wanted, found = set(names()), {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        if name in found:
            raise EnergyError(f"{path}: {name} is measured twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise EnergyError(f"{path}: {name} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise EnergyError(f"{path}: {name} = {match.group(2)} is not finite")
        found[name] = value
    missing = [name for name in names() if name not in found]
    if missing:
        raise EnergyError(f"{path}: the deck measured no {', '.join(missing)}")
    return found


def check_levels(found, vdd):
    """Error unless every net lies at a rail ahead of the edge and after it, Q at the right one,
    and the supply current ahead of the edge has settled."""
    for copy, (_, _, before) in COPIES.items():
        drift = abs(found[f"ahead{copy}"] - found[f"early{copy}"])
        if drift > DRIFT:
            raise EnergyError(f"the supply current of copy {copy} moved by {drift * 1e9:.3g} nA over the nanosecond "
                              f"before the edge's last one, more than {DRIFT * 1e9:g} nA; it had not settled")
        rails = {f"start{copy}_q": before, f"stop{copy}_q": copy}
        for name, rail in rails.items():
            if abs(found[name] - rail * vdd) > SETTLED * vdd:
                raise EnergyError(f"{name} is {found[name]:.4g} V, not within {SETTLED:.0%} of {rail * vdd:.4g} V; "
                                  "the sequence did not store the intended values")
        nets = [f"start{copy}_{net}" for net in AHEAD] + [f"stop{copy}_{net}" for net in AFTER]
        for name in nets:
            value = found[name]
            if min(abs(value), abs(value - vdd)) > SETTLED * vdd:
                raise EnergyError(f"{name} is {value:.4g} V, more than {SETTLED:.0%} of the supply from either "
                                  "rail; the write had not finished or the edge had not settled")


# ----------------------------------------------------------------------------
# The Liberty
# ----------------------------------------------------------------------------

def position(index, value, what):
    at = [k for k, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-6)]
    if len(at) != 1:
        raise EnergyError(f"the {what} index {index} does not hold {value:g} once")
    return at[0]


def same_index(found, wanted, what):
    if len(found) != len(wanted) or not all(math.isclose(a, b, rel_tol=1e-6) for a, b in zip(found, wanted)):
        raise EnergyError(f"the {what} index is {found}, not the characteriser's {list(wanted)}")


def tabled(path, cell):
    """{(pin, condition, table, index): fJ} of every internal power entry of a cell; Q's are those from CLK.

    Each table must have the characteriser's index, and no entry may stand twice.
    """
    out = {}

    def put(key, value):
        if key in out:
            raise EnergyError(f"{path}: {cell.name} gives {label(key)} twice")
        out[key] = value * 1e3

    try:
        group = liberty.read(path).one("cell", cell.name)
        for pin in (CLOCK, cell.storage.data):
            for power in group.one("pin", pin).find("internal_power"):
                for table in ("rise_power", "fall_power"):
                    slews, values = liberty.vector(power.one(table))
                    same_index(slews, comb.SLEWS, f"{pin} {table} slew")
                    for k, value in enumerate(values):
                        put((pin, power.attributes.get("when", ""), table, (k,)), value)
        for power in group.one("pin", OUTPUT).find("internal_power"):
            if power.attributes.get("related_pin") != CLOCK:
                continue
            for table in ("rise_power", "fall_power"):
                slews, loads, rows = liberty.table(power.one(table))
                same_index(slews, comb.SLEWS, f"{OUTPUT} {table} slew")
                same_index(loads, comb.loads(cell), f"{OUTPUT} {table} load")
                for i, row in enumerate(rows):
                    for j, value in enumerate(row):
                        put((OUTPUT, CLOCK, table, (i, j)), value)
    except liberty.LibertyError as problem:
        raise EnergyError(f"{path}: {problem}") from None
    return out


def entries(path, slew, load, cell_name=CELL):
    """{stored value: fJ}, CLK's rise_power and Q's power from CLK at one slew and load."""
    cell = library.cell(cell_name)
    bounds = tabled(path, cell)
    row = position(comb.SLEWS, slew, "slew")
    column = position(comb.loads(cell), load, "load")
    out = {}
    for copy, (_, table, _) in COPIES.items():
        keys = ((CLOCK, "", "rise_power", (row,)), (OUTPUT, CLOCK, table, (row, column)))
        missing = [label(key) for key in keys if key not in bounds]
        if missing:
            raise EnergyError(f"{path}: {cell_name} has no {', '.join(missing)}")
        out[copy] = sum(bounds[key] for key in keys)
    return out


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def edges(found, path, cell_name=CELL):
    bounds = entries(path, found["slew_ns"], found["load_pf"], cell_name)
    return [Edge(copy, found[COPIES[copy][0]], bounds[copy]) for copy in COPIES]


def worst(found_edges):
    found_edges = list(found_edges)
    if not found_edges:
        raise EnergyError("no clock edge to judge")
    return max(found_edges, key=lambda edge: edge.error)


def number_from(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise EnergyError(f"no {what}: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise EnergyError(f"the {what} {text!r} is not a positive number")
    return value


def post(args):
    if not args.corner:
        raise EnergyError("no corner label (SIGNOFF_CORNER or --corner)")
    vdd = number_from(args.vdd, "supply voltage (SIGNOFF_VDD or --vdd)")
    found = read_log(Path(args.work) / LOG)
    if not math.isclose(found["supply_v"], vdd, rel_tol=1e-6):
        raise EnergyError(f"the deck ran at {found['supply_v']:g} V, the corner is at {vdd:g} V")
    check_levels(found, vdd)
    path = Path(args.liberty or LIBERTY.format(corner=args.corner))
    judged = edges(found, path)
    for edge in judged:
        print(f"* {edge}")
    print(f"* {CELL} at a CLK slew of {found['slew_ns']:g} ns and {found['load_pf']:g} pF against {path}")
    print(f"{FIGURE} = {worst(judged).error:.2f}")


# ----------------------------------------------------------------------------
# Study: every internal power entry against runs whose writes have finished
# ----------------------------------------------------------------------------

def computed(cell, edges):
    """{(pin, condition, table, index): fJ} of every internal power entry of one corner's figures."""
    out = {}
    for power in sequential.pin_power(cell, edges):
        for table, values in (("rise_power", power.rise), ("fall_power", power.fall)):
            for k, value in enumerate(values):
                out[(power.pin, power.when, table, (k,))] = value * 1e3
    for table, key in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
        for at, value in np.ndenumerate(edges.tables[key]):
            out[(OUTPUT, CLOCK, table, at)] = value * 1e3
    return out


def compared(found, bounds):
    """[(error in %, key, Liberty fJ, re-simulated fJ)], worst first; both must hold the same entries."""
    if set(found) != set(bounds) or not found:
        raise EnergyError(f"the Liberty holds {len(bounds)} internal power entries and the runs {len(found)}, "
                          "not the same ones")
    rows = []
    for key, value in found.items():
        if value == 0:
            raise EnergyError(f"the entry {key} re-simulated to 0 fJ, so no share can be taken")
        rows.append((100 * abs(bounds[key] - value) / abs(value), key, bounds[key], value))
    return sorted(rows, key=lambda row: -row[0])


def beyond(rows, share=STUDY_SHARE):
    """Count of compared entries whose error is over share, %."""
    return sum(row[0] > share for row in rows)


def label(key):
    pin, condition, table, at = key
    where = f" when {condition}" if condition and pin != OUTPUT else ""
    return f"{pin} {table}{where} [{', '.join(str(k + 1) for k in at)}]"


def study(args):
    cell = library.cell(CELL)
    known = cornerlib.load()
    model_library, _ = cornerlib.models()
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise EnergyError(f"no netlist of {CELL}: {netlist}")
    jobs = []
    for name in args.corners:
        if name not in known:
            raise EnergyError(f"the specification has no corner {name}")
        jobs += sequential.edge_jobs(cell, known[name], netlist, model_library, Path(args.work) / name,
                                     STUDY_LEAD, STUDY_LEAD)
    cpu = {}
    results = spice.run_all(jobs, args.workers or None, cpu)
    print(f"{CELL} internal power in {args.liberty_dir}/apsel_CORNER.lib against runs with D and every passive "
          f"edge {STUDY_LEAD * 1e9:g} ns ahead, each window less the leakage of its states")
    print("| Corner | Entries | Worst entry | Liberty (fJ) | Re-simulated (fJ) | Error (%) | Within 5 % |")
    print("|---|---|---|---|---|---|---|")
    misses = 0
    for name in args.corners:
        edges = sequential.edge_figures(cell, known[name], results, STUDY_LEAD, STUDY_LEAD)
        rows = compared(computed(cell, edges), tabled(Path(args.liberty_dir) / f"apsel_{name}.lib", cell))
        error, key, bound, value = rows[0]
        over = beyond(rows)
        misses += over
        print(f"| {name} | {len(rows)} | {label(key)} | {bound:.3f} | {value:.3f} | {error:.2f} | "
              f"{len(rows) - over} of {len(rows)} |")
    seconds = sum(cpu.values())
    print(f"* {seconds:.1f} s of CPU in ngspice", file=sys.stderr)
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.energy",
                                     description=f"{CELL} clock edge energy from benches/clock_energy.sp against the Liberty")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/energy"),
                        help="run folder of the deck ($SIGNOFF_DIR), or of the study's runs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner label ($SIGNOFF_CORNER)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply, V ($SIGNOFF_VDD)")
    parser.add_argument("--liberty", help="Liberty file; default lib/apsel_CORNER.lib")
    parser.add_argument("--study", action="store_true",
                        help="every internal power entry of each corner against runs whose writes have finished")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], help="study: corners")
    parser.add_argument("--liberty-dir", default="lib", help="study: folder of apsel_CORNER.lib")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice", help=f"study: extracted {CELL}")
    parser.add_argument("--workers", type=int, default=0, help="study: processes; default one a core")
    args = parser.parse_args(argv)
    try:
        if args.study:
            return study(args)
        post(args)
    except (EnergyError, OSError, spice.SpiceError, measure.MeasureError, cornerlib.CornerError,
            library.LibraryError) as problem:
        print(f"apsel.studies.energy: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
