# ----------------------------------------------------------------------------
# rejection.py    Guard-gate rejection of one pulse on m1
# ----------------------------------------------------------------------------

import argparse
import math
import os
import resource
import sys
import time as timer
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apsel import cdl
from apsel.characterise import corners as cornerlib, measure, spice
from apsel.characterise.spice import Job, SpiceError, number, subckt_ports

CELL = "aplv_dffpg"
PORTS = ("CLK", "D", "Q", "VDD", "VSS")
NETS = ("m1", "c1")                 # labelled nets of the primary latch
RESISTANCE = 100.0                  # ohm, switch closed
EDGE = 5e-12                        # s, conductance ramp at each switch edge
BAND = 0.20                         # a node counts at a rail within this share of VDD

# Sequence
RAMP = 50e-12                       # s, CLK rail to rail
CLOCK = 1e-9                        # s, CLK rises through half the supply
OPENS = 3e-9                        # s, switch starts to close
WINDOW = 6e-9                       # s, least time from the switch fully open to the end
SETTLE = 1e-9                       # s, last stretch of the window that must stay at the rails

# Against a 1 ps largest step, the widest rejected pulse of the schematic
# at tt came out 1 ps short with this step and 5 ps short with 10 ps.
STEP = 5e-12                        # s, largest time step

REJECTED = "rejected"
UPSET = "upset"

# Search, in whole picoseconds. The scan doubles from 16 ps, so each bracket
# below 4096 ps is 2 ps times a power of two and bisection ends on whole
# picoseconds exactly RESOLUTION apart.
BOUND = 5000                        # ps, a rejected width here is a lower bound
SCAN = (16, 32, 64, 128, 256, 512, 1024, 2048, 4096, BOUND)
RESOLUTION = 2                      # ps, widest final bracket


class RejectionError(Exception):
    """A netlist, a setting or a result that the rejection bench can't use."""


@dataclass(frozen=True)
class Width:
    """Widest pulse on m1 shown rejected, and the narrowest shown to upset above it."""
    corner: str
    stored: int                     # value of m1
    seconds: float                  # s, widest width shown rejected
    upset: float | None             # s, narrowest width shown to upset; None at the bound
    runs: int                       # ngspice runs; the scan is one
    trail: tuple = ()               # (s, verdict) of every transient, in the order run

    @property
    def bound(self):
        """5 ns was rejected, so seconds is a lower bound."""
        return self.upset is None

    def __str__(self):
        cost = f"{self.runs} ngspice run{'s' if self.runs != 1 else ''}, {len(self.trail)} transients"
        head, rejected = f"{self.corner} m1={self.stored}", picoseconds(self.seconds)
        if self.bound:
            return f"{head}: at least {rejected} ps (rejects the bound; {cost})"
        return f"{head}: {rejected} ps (rejects {rejected} ps, upsets at {picoseconds(self.upset)} ps; {cost})"


def picoseconds(time):
    return f"{time * 1e12:.6g}"


def seconds(width):
    """A width in whole picoseconds, in s."""
    # Division gives each whole picosecond as its decimal literal; a product
    # with 1e-12 misses for 646 of the first 5000.
    return width / 1e12


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def check_netlist(netlist, cell=CELL):
    """Port order of cell, or an error if it lacks a port or a labelled net."""
    ports = subckt_ports(netlist, cell)
    missing = [p for p in PORTS if p not in ports]
    if missing or len(ports) != len(PORTS):
        raise RejectionError(f"{cell} in {netlist} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    absent = [net for net in NETS if net not in spice.subckt_nets(netlist, cell)]
    if absent:
        raise RejectionError(f"{cell} in {netlist} has no net {', '.join(absent)}; the layout must label them")
    return ports


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def data_file(width):
    return f"case_{number(width)}.txt"


def stop_time(width):
    """End of one case's transient: WINDOW after its pulse has ended."""
    return OPENS + width + EDGE + WINDOW


def check_settings(stored, widths):
    if stored not in (0, 1):
        raise RejectionError(f"the stored value of m1 is {stored!r}, not 0 or 1")
    if not widths:
        raise RejectionError("no pulse width to run")
    for width in widths:
        if not np.isfinite(width) or width < EDGE:
            raise RejectionError(f"a pulse of {width:.4g} s is shorter than its {EDGE * 1e12:.3g} ps edges")
    names = [data_file(width) for width in widths]
    if len(set(names)) != len(names):
        raise RejectionError("two pulse widths are the same to six digits")


def deck(header, ports, stored, widths):
    """Every width in one ngspice process, with m1 stored at 0 or 1 and CLK high.

    The switch closes over EDGE from OPENS and opens over EDGE from
    OPENS + width, so width runs between the points of half conductance.
    Each case's transient ends WINDOW after its own pulse.
    """
    check_settings(stored, widths)
    rail = "vss" if stored else "vdd"
    # A switch, not a current source: a source keeps forcing charge once m1
    # reaches the far rail, drives it past the rail into forward-biased
    # junctions and reads the rejection width short.
    lines = [header,
             f"xdut {' '.join(p.lower() for p in ports)} {CELL}",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             # m1 follows the inverse of D while CLK is low
             f"vd d 0 {'0' if stored else '{vdd}'}",
             f"vclk clk 0 pwl(0 0 {number(CLOCK - RAMP / 2)} 0 {number(CLOCK + RAMP / 2)} {{vdd}})",
             # share of the full conductance
             f"vclosed closed 0 pwl(0 0 {number(OPENS)} 0 {number(OPENS + EDGE)} 1 "
             f"{{{number(OPENS)}+width}} 1 {{{number(OPENS + EDGE)}+width}} 0)",
             f"bswitch xdut.m1 {rail} i=v(xdut.m1,{rail})*v(closed)*{number(1 / RESISTANCE)}",
             ".control"]
    for width in widths:
        lines += [f"alterparam width={number(width)}", "reset",
                  f"tran 1e-12 {number(stop_time(width))} 0 {number(STEP)}",
                  f"wrdata {data_file(width)} v(xdut.m1) v(xdut.c1) v(q)",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def expected(stored):
    """Rail of each node while the stored value holds: 1 high, 0 low."""
    return {"m1": stored, "c1": 1 - stored, "q": 1 - stored}


def rail(level, vdd):
    """1 or 0 for a level within BAND of VDD or of ground, else None."""
    if abs(level - vdd) <= BAND * vdd:
        return 1
    if abs(level) <= BAND * vdd:
        return 0
    return None


def judge(levels, stored, vdd):
    """REJECTED or UPSET from the levels of m1, c1 and Q at the end of a window."""
    held = expected(stored)
    found = {net: rail(levels[net], vdd) for net in held}
    between = [f"{net} at {levels[net]:.4g} V" for net, side in found.items() if side is None]
    if between:
        raise RejectionError(f"{', '.join(between)}, between the rails")
    if found == held:
        return REJECTED
    if all(found[net] != held[net] for net in held):
        return UPSET
    flipped = [net for net in held if found[net] != held[net]]
    raise RejectionError(f"only {', '.join(flipped)} flipped, so the latch is in no stored state")


def sample(data, at):
    try:
        return {net: measure.value_at(data["time"], data[vector], at)
                for net, vector in (("m1", "v(xdut.m1)"), ("c1", "v(xdut.c1)"), ("q", "v(q)"))}
    except measure.MeasureError as problem:
        raise RejectionError(f"{data.source}: {problem}") from None


def verdict(data, stored, vdd, stop):
    """REJECTED or UPSET for one case's waveforms, checked from the start to the end."""
    time = data["time"]
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise RejectionError(f"{data.source}: the time points do not rise")
    if abs(time[-1] - stop) > measure.SLACK + 1e-6 * stop:
        raise RejectionError(f"{data.source}: the run ends at {time[-1]:.4g} s, not at {stop:.4g} s")
    try:
        start = judge(sample(data, OPENS), stored, vdd)
    except RejectionError as problem:
        start = str(problem)
    if start != REJECTED:
        start = "the opposite value is stored" if start == UPSET else start
        raise RejectionError(f"{data.source}: the sequence did not store m1 = {stored} before the pulse ({start})")
    try:
        outcome = judge(sample(data, stop), stored, vdd)
    except RejectionError as problem:
        raise RejectionError(f"{data.source}: at the end of the window {problem}") from None
    for at in time[time >= stop - SETTLE]:
        try:
            late = judge(sample(data, at), stored, vdd)
        except RejectionError as problem:
            late = str(problem)
        if late != outcome:
            raise RejectionError(f"{data.source}: not settled, {late} at {at:.4g} s but {outcome} at {stop:.4g} s")
    return outcome


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def setting(corner, library=None, header=None, vdd=None):
    """Corner name and supply: a kit corner's own, or those given with a model header file."""
    if header is None:
        if vdd is not None:
            raise RejectionError("a supply is given with a model header file only; a kit corner brings its own")
        if not isinstance(corner, cornerlib.Corner):
            raise RejectionError(f"corner {corner!r} is a name only, so a model header file and a supply "
                                 "must come with it")
        return corner.name, corner.vdd
    if library is not None:
        raise RejectionError("a kit library and a model header file are both given; name the models once")
    if not Path(header).is_file():
        raise RejectionError(f"the model header {header} is missing")
    try:
        supply = float(vdd)
    except (TypeError, ValueError):
        raise RejectionError(f"the model header {header} needs a supply in V, not {vdd!r}") from None
    if not (math.isfinite(supply) and supply > 0):
        raise RejectionError(f"the model header {header} needs a supply above 0 V, not {vdd!r}")
    name = corner.name if isinstance(corner, cornerlib.Corner) else str(corner or "")
    if not name:
        raise RejectionError("a model header file needs a corner name for its labels")
    return name, supply


def models(title, corner, netlist, library, header, vdd, params):
    """Title, models, options, parameters and the cell's netlist."""
    if header is None:
        return spice.header(title, corner, netlist, library or cornerlib.models()[0], params)
    # vdd is set again to the given supply, which the judgement uses too
    return spice.header_file(title, header, netlist, {"vdd": vdd, **params})


def job(netlist, corner, stored, widths, folder, library=None, header=None, vdd=None):
    """The ngspice job of one stored value and its widths, at a kit corner or with a model header file."""
    name, supply = setting(corner, library, header, vdd)
    check_settings(stored, widths)
    ports = check_netlist(netlist)
    title = f"{CELL} rejection, m1 stored at {stored}, corner {name}"
    text = deck(models(title, corner, netlist, library, header, supply, {"width": widths[0]}), ports, stored, widths)
    return Job(f"rejection_{name}_{stored}", Path(folder), text, [data_file(width) for width in widths])


def run(netlist, corner, stored, widths, folder, library=None, header=None, vdd=None):
    """REJECTED or UPSET for each width, in order; raises RejectionError or SpiceError."""
    widths = [float(width) for width in widths]
    _, supply = setting(corner, library, header, vdd)
    results = spice.run(job(netlist, corner, stored, widths, folder, library, header, vdd))
    return [verdict(results[data_file(width)], stored, supply, stop_time(width)) for width in widths]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def bracket(widths, results, stored):
    """Widest rejected and narrowest upset width of a scan, ps; the upset is None where all are rejected."""
    rejected = [width for width, result in zip(widths, results) if result == REJECTED]
    upset = [width for width, result in zip(widths, results) if result == UPSET]
    if rejected and upset and max(rejected) > min(upset):
        listing = ", ".join(f"{width} ps {result}" for width, result in zip(widths, results))
        raise RejectionError(f"the scan of m1 = {stored} is not monotonic: {max(rejected)} ps is rejected "
                             f"above an upset at {min(upset)} ps ({listing})")
    if not rejected:
        raise RejectionError(f"m1 = {stored} upsets at the shortest width tried, {min(widths)} ps")
    return max(rejected), (min(upset) if upset else None)


def width(netlist, corner, stored, folder, library=None, header=None, vdd=None):
    """Rejection width of m1 stored at 0 or 1, bisected to RESOLUTION after a scan in one run.

    Each bisection step is an ngspice run of its own in a folder of its own
    under folder. Raises RejectionError or SpiceError.
    """
    name, _ = setting(corner, library, header, vdd)
    check_settings(stored, [seconds(point) for point in SCAN])
    folder = Path(folder)
    trail = []

    def trial(points, place):
        results = run(netlist, corner, stored, [seconds(point) for point in points], folder / place,
                      library, header, vdd)
        if len(results) != len(points) or any(result not in (REJECTED, UPSET) for result in results):
            raise RejectionError(f"the run in {folder / place} gave {results!r} for {len(points)} widths")
        trail.extend((seconds(point), result) for point, result in zip(points, results))
        return results

    low, high = bracket(SCAN, trial(SCAN, "scan"), stored)

    # One width a run. At tt an ngspice start took about 0.5 CPU s and a
    # transient about 2 s; a run of three widths (6.7 s) quarters the
    # bracket, which two runs of one width (2.2 to 2.5 s each) do for less.
    runs = 1
    while high is not None and high - low > RESOLUTION:
        middle = (low + high) // 2
        [result] = trial([middle], f"step_{runs}")
        runs += 1
        if result == REJECTED:
            low = middle
        else:
            high = middle
    return Width(name, stored, seconds(low), None if high is None else seconds(high), runs, tuple(trail))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def duration(text):
    try:
        return cdl.value(text)
    except cdl.CdlError as problem:
        raise argparse.ArgumentTypeError(str(problem)) from None


def children_cpu():
    """CPU seconds of the finished child processes so far."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.rejection",
                                     description=f"Rejection of a pulse on m1 of {CELL}, CLK high")
    parser.add_argument("--netlist", required=True, help=f"extracted netlist with {CELL}")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="kit corner, or the label of a model header file")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="model header file in place of a kit corner ($SIGNOFF_HEADER)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in V with --header ($SIGNOFF_VDD)")
    parser.add_argument("--stored", type=int, nargs="+", choices=(0, 1), default=[0, 1], help="value of m1")
    wanted = parser.add_mutually_exclusive_group(required=True)
    wanted.add_argument("--widths", type=duration, nargs="+", help="times the switch is closed, e.g. 100p 2n")
    wanted.add_argument("--search", action="store_true", help=f"bisect the rejection width to {RESOLUTION} ps")
    parser.add_argument("--work", default="build/rejection", help="run folders")
    args = parser.parse_args(argv)
    try:
        corner = args.corner if args.header else cornerlib.load()[args.corner]
        name, _ = setting(corner, header=args.header, vdd=args.vdd)
    except KeyError:
        print(f"apsel.studies.rejection: no corner {args.corner}", file=sys.stderr)
        return 1
    except (RejectionError, cornerlib.CornerError) as problem:
        print(f"apsel.studies.rejection: {problem}", file=sys.stderr)
        return 1
    for stored in args.stored:
        folder = Path(args.work) / f"{name}_m1_{stored}"
        began, cpu = timer.perf_counter(), children_cpu()
        try:
            if args.search:
                found = width(args.netlist, corner, stored, folder, header=args.header, vdd=args.vdd)
            else:
                results = run(args.netlist, corner, stored, args.widths, folder, header=args.header, vdd=args.vdd)
        except (RejectionError, SpiceError, cornerlib.CornerError, OSError) as problem:
            print(f"apsel.studies.rejection: {problem}", file=sys.stderr)
            return 1
        wall, cpu = timer.perf_counter() - began, children_cpu() - cpu
        if args.search:
            print(f"{found}; {cpu:.1f} CPU s, {wall:.1f} s", flush=True)
            continue
        for value, result in zip(args.widths, results):
            print(f"{name} m1={stored} T={value * 1e12:.6g} ps: {result} ({wall:.1f} s for the run)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
