# ----------------------------------------------------------------------------
# rejection.py    Guard-gate rejection of one pulse on m1
# ----------------------------------------------------------------------------

import argparse
import sys
import time as timer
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


class RejectionError(Exception):
    """A netlist, a setting or a result that the rejection bench can't use."""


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


def stop_time(widths):
    """End of every run: WINDOW after the widest pulse has ended."""
    return OPENS + max(widths) + EDGE + WINDOW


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
             ".control",
             f"foreach width {' '.join(number(width) for width in widths)}",
             "alterparam width=$width", "reset",
             f"tran 1e-12 {number(stop_time(widths))} 0 {number(STEP)}",
             "wrdata case_{$width}.txt v(xdut.m1) v(xdut.c1) v(q)",
             "destroy all", "end",
             "quit", ".endc", ".end", ""]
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

def job(netlist, corner, stored, widths, folder, library=None):
    """The ngspice job of one stored value and its widths."""
    ports = check_netlist(netlist)
    library = library or cornerlib.models()[0]
    title = f"{CELL} rejection, m1 stored at {stored}, corner {corner.name}"
    text = deck(spice.header(title, corner, netlist, library, {"width": widths[0]}), ports, stored, widths)
    return Job(f"rejection_{corner.name}_{stored}", Path(folder), text, [data_file(width) for width in widths])


def run(netlist, corner, stored, widths, folder, library=None):
    """REJECTED or UPSET for each width, in order; raises RejectionError or SpiceError."""
    widths = [float(width) for width in widths]
    results = spice.run(job(netlist, corner, stored, widths, folder, library))
    return [verdict(results[data_file(width)], stored, corner.vdd, stop_time(widths)) for width in widths]


def duration(text):
    try:
        return cdl.value(text)
    except cdl.CdlError as problem:
        raise argparse.ArgumentTypeError(str(problem)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.rejection",
                                     description=f"Rejection of a pulse on m1 of {CELL}, CLK high")
    parser.add_argument("--netlist", required=True, help=f"extracted netlist with {CELL}")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stored", type=int, nargs="+", choices=(0, 1), default=[0, 1], help="value of m1")
    parser.add_argument("--widths", type=duration, nargs="+", required=True,
                        help="times the switch is closed, e.g. 100p 2n")
    parser.add_argument("--work", default="build/rejection", help="run folders")
    args = parser.parse_args(argv)
    try:
        corner = cornerlib.load()[args.corner]
    except KeyError:
        print(f"apsel.studies.rejection: no corner {args.corner}", file=sys.stderr)
        return 1
    except cornerlib.CornerError as problem:
        print(f"apsel.studies.rejection: {problem}", file=sys.stderr)
        return 1
    for stored in args.stored:
        began = timer.perf_counter()
        try:
            results = run(args.netlist, corner, stored, args.widths, Path(args.work) / f"{corner.name}_m1_{stored}")
        except (RejectionError, SpiceError, cornerlib.CornerError, OSError) as problem:
            print(f"apsel.studies.rejection: {problem}", file=sys.stderr)
            return 1
        seconds = timer.perf_counter() - began
        for value, result in zip(args.widths, results):
            print(f"{corner.name} m1={stored} T={value * 1e12:.6g} ps: {result} ({seconds:.1f} s for the run)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
