# ----------------------------------------------------------------------------
# sizing.py    Pass-transistor lengths of the guard gate
# ----------------------------------------------------------------------------

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from scipy import optimize

from apsel import cdl
from apsel.characterise import corners as cornerlib
from apsel.characterise.spice import SpiceError, number
from apsel.library import ROOT
from apsel.studies import rejection, setwidth

CELL    = "aplv_dffpg"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"

# Pass pair, found by its nets
GATE    = "c1"
CHANNEL = {"dl", "gd"}
MODELS  = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
STORED  = {"nmos": 0, "pmos": 1}    # value of m1 whose rejection each device governs

# Search
SCAN    = (0.13, 0.18, 0.26, 0.36, 0.50, 0.70, 1.0, 1.4, 2.0, 2.8, 4.0)     # um
GRID    = 0.005                     # um
XTOL    = 0.001                     # um, brentq
GUARD   = 1.05                      # rejection to reach, share of the target
BOUND   = 5e-9                      # s, a rejected width that is a decided lower bound
SIZED   = "ss"                      # corner of the first search
CHECKED = "tt"                      # corner of the margin check

# Inline comments open with ';', or with '$' after white space
COMMENT = re.compile(r"(;|\s\$(\s|$)).*")
LENGTH  = re.compile(r"(?<=[\s+])l=\S+", re.I)


class SizingError(Exception):
    """A netlist, a target or a search that the sizing can't use."""


@dataclass(frozen=True)
class PassDevice:
    name: str
    model: str
    length: float       # um
    lines: tuple        # indices of its lines in the netlist text


@dataclass(frozen=True)
class Measurement:
    """Rejection width of one length at one corner, as apsel.studies.rejection.width finds it."""
    seconds: float      # s, widest rejected pulse
    bound: bool         # 5 ns was rejected, so seconds is a lower bound
    runs: int = 0       # ngspice runs
    cpu: float = 0.0    # s


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    length: float       # um
    seconds: float      # s
    bound: bool
    runs: int
    cpu: float          # s

    @property
    def stored(self):
        return STORED[self.device]


@dataclass
class Sizing:
    device: str
    length: float       # um, on the grid
    first: float        # um, from the search at ss alone
    lesser: bool        # the tt check failed and the lesser-margin search set the length
    margins: dict       # corner: s, rejection less target at length
    bounds: dict        # corner: True where the rejection at length is the 5 ns bound
    targets: dict       # corner: s
    points: list = field(default_factory=list)

    @property
    def stored(self):
        return STORED[self.device]

    @property
    def runs(self):
        return sum(point.runs for point in self.points)

    @property
    def cpu(self):
        return sum(point.cpu for point in self.points)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def statements(lines, cell, source):
    """(line indices, words) of the .subckt line and each element of cell, continuations joined."""
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:1] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]), None)
    if start is None:
        raise SizingError(f"{source} has no subcircuit {cell}")
    found = [((start,), lines[start].split())]
    for k in range(start + 1, len(lines)):
        line = COMMENT.sub("", lines[k]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            indices, words = found[-1]
            found[-1] = ((*indices, k), words + line[1:].split())
        elif line.split()[0].lower() == ".ends":
            return found
        else:
            found.append(((k,), line.split()))
    raise SizingError(f"{source}: the subcircuit {cell} has no .ends")


def length_of(words, source):
    """Gate length, um, from the single l= of a device line."""
    values = [word[2:] for word in words[6:] if word.lower().startswith("l=")]
    if len(values) != 1:
        raise SizingError(f"{source}: {words[0]} has {len(values)} l= parameters, not one")
    try:
        return cdl.value(values[0]) * 1e6
    except cdl.CdlError:
        raise SizingError(f"{source}: {words[0]} has a length that is not a number, l={values[0]}") from None


def pass_devices(text, source="the netlist", cell=CELL):
    """{'nmos': PassDevice, 'pmos': PassDevice} of the pass pair, found by its nets."""
    found = statements(text.splitlines(), cell, source)
    head, elements = found[0][1], found[1:]
    nets = {word.lower() for word in head[2:] if "=" not in word}
    for _, words in elements:
        if not words[0].startswith("."):
            nets |= {word.lower() for word in words[1:] if "=" not in word}
    absent = sorted(net for net in {GATE, *CHANNEL} if net not in nets)
    if absent:
        raise SizingError(f"{source}: {cell} has no net {', '.join(absent)}")

    pairs = {device: [] for device in MODELS}
    for indices, words in elements:
        if words[0][0] not in "XxMm" or len(words) < 6:
            continue
        drain, gate, source_net = (word.lower() for word in words[1:4])
        if gate != GATE or {drain, source_net} != CHANNEL:
            continue
        device = next((key for key, model in MODELS.items() if words[5] == model), None)
        if device is None:
            raise SizingError(f"{source}: {words[0]} sits in the pass pair but is a {words[5]}, "
                              f"not {' or '.join(MODELS.values())}")
        pairs[device].append(PassDevice(words[0], words[5], length_of(words, source), indices))
    for device, members in pairs.items():
        if len(members) != 1:
            names = f" ({', '.join(member.name for member in members)})" if members else ""
            raise SizingError(f"{source}: {cell} has {len(members)} {device} pass devices{names} "
                              f"with the gate on {GATE} between {' and '.join(sorted(CHANNEL))}, not one")
    return {device: members[0] for device, members in pairs.items()}


def check_length(length, device):
    if not (math.isfinite(length) and SCAN[0] <= length <= SCAN[-1]):
        raise SizingError(f"a {device} length of {length} um is outside {SCAN[0]} to {SCAN[-1]} um")


def with_lengths(netlist, out, nmos=None, pmos=None):
    """A copy of the extracted netlist at out, with the pass devices' l= set in um; None keeps a length."""
    netlist, out = Path(netlist), Path(out)
    if not netlist.is_file():
        raise SizingError(f"the extracted netlist {netlist} is missing; run 'signoff extract' first")
    if out.resolve() == netlist.resolve():
        raise SizingError(f"the copy would overwrite {netlist}")
    text = netlist.read_text()
    lines = text.splitlines()
    found = pass_devices(text, netlist)
    for device, length in (("nmos", nmos), ("pmos", pmos)):
        if length is None:
            continue
        check_length(length, device)
        for k in found[device].lines:
            lines[k] = LENGTH.sub(f"l={number(length)}u", lines[k])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def round_up(length):
    """length, um, rounded up to the grid; a length on the grid stays."""
    if not (math.isfinite(length) and length > 0):
        raise SizingError(f"a length of {length} um can't be rounded")
    # Rounding the step count first keeps a grid value that carries float noise, such as 0.8 / 0.005
    steps = math.ceil(round(length / GRID, 6))
    return round(steps * GRID, 6)


def check_targets(targets):
    for corner in (SIZED, CHECKED):
        if corner not in targets:
            raise SizingError(f"no target at {corner}")
        target = targets[corner]
        if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
            raise SizingError(f"the target at {corner} is {target!r}, not a positive time")
        if GUARD * target >= BOUND:
            raise SizingError(f"the target at {corner}, {target * 1e12:.4g} ps plus the guard band, "
                              f"can't be told from the {BOUND * 1e9:.3g} ns bound")


def crossing(margin, reached, scan=SCAN):
    """Least length on the grid whose margin reaches zero, by an upward scan, brentq and rounding up."""
    seen = {}

    def value(length):
        if length not in seen:
            seen[length] = float(margin(length))
            if not math.isfinite(seen[length]):
                raise SizingError(f"the margin at {length:.6g} um is {seen[length]}")
        return seen[length]

    below = None
    for length in scan:
        if value(length) >= 0:
            break
        below = length
    else:
        raise SizingError(f"no length from {scan[0]} to {scan[-1]} um reaches {reached}, "
                          "so the range brackets no root")
    if below is None:
        return scan[0]

    try:
        root = optimize.brentq(value, below, length, xtol=XTOL)
    except (ValueError, RuntimeError) as problem:
        raise SizingError(f"brentq found no root between {below} and {length} um: {problem}") from None
    # brentq returns the end of its last bracket with the least margin, which
    # can sit just short of the root. Rounding starts from the reaching end.
    reach = min(x for x, margin_at in seen.items() if margin_at >= 0 and x >= root)
    return round_up(reach)


class Search:
    """Rejection widths of one device, each length and corner simulated once."""

    def __init__(self, device, rejection_width, targets, show=None):
        self.device, self.rejection_width, self.targets, self.show = device, rejection_width, targets, show
        self.points, self.found = [], {}

    def measure(self, corner, length):
        key = (corner, round(length, 6))
        if key not in self.found:
            result = self.rejection_width(corner, key[1])
            if not (math.isfinite(result.seconds) and result.seconds > 0):
                raise SizingError(f"{corner}, L = {key[1]:.6g} um: a rejection width of {result.seconds} s")
            point = Point(self.device, corner, key[1], float(result.seconds), bool(result.bound),
                          int(result.runs), float(result.cpu))
            self.found[key] = point
            self.points.append(point)
            if self.show:
                self.show(point)
        return self.found[key]

    def margin(self, corner, length):
        """Rejection less the target, s."""
        return self.measure(corner, length).seconds - self.targets[corner]

    def guarded(self, corner, length):
        """Rejection less the target with its guard band, s; a 5 ns bound reaches."""
        point = self.measure(corner, length)
        seconds = max(point.seconds, BOUND) if point.bound else point.seconds
        return seconds - GUARD * self.targets[corner]

    def least(self, length):
        """Lesser guarded margin of the two corners, s."""
        return min(self.guarded(corner, length) for corner in (SIZED, CHECKED))


def size(device, rejection_width, targets, show=None):
    """Sizing of one pass device; rejection_width(corner, length in um) returns a Measurement."""
    if device not in STORED:
        raise SizingError(f"no pass device {device!r}; the pair is {' and '.join(STORED)}")
    check_targets(targets)
    search = Search(device, rejection_width, targets, show)

    try:
        first = crossing(lambda length: search.guarded(SIZED, length), f"the guarded target at {SIZED}")
        length = first
        lesser = search.margin(CHECKED, first) < 0
        if lesser:
            length = crossing(search.least, f"the guarded targets at {SIZED} and {CHECKED}")
    except SizingError as problem:
        raise SizingError(f"{device}, m1={STORED[device]}: {problem}") from None

    corners = (CHECKED, SIZED)
    return Sizing(device, length, first, lesser,
                  {corner: search.margin(corner, length) for corner in corners},
                  {corner: search.measure(corner, length).bound for corner in corners},
                  {corner: targets[corner] for corner in corners}, search.points)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulation(netlist, device, corners, work):
    """rejection_width(corner, length) of one device on copies of the extracted netlist."""
    netlist, work = Path(netlist), Path(work)
    if not netlist.is_file():
        raise SizingError(f"the extracted netlist {netlist} is missing; run 'signoff extract' first")
    pass_devices(netlist.read_text(), netlist)
    for corner in (SIZED, CHECKED):
        if corner not in corners:
            raise SizingError(f"no corner {corner} in the specification")

    def rejection_width(corner, length):
        folder = work / device / f"{corner}_{number(length)}um"
        copy = with_lengths(netlist, folder / f"{CELL}.spice", **{device: length})
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = rejection.width(copy, corners[corner], STORED[device], folder)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        return Measurement(found.seconds, found.bound, found.runs, cpu)

    return rejection_width


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def target(text):
    """corner=time, as tt=359p."""
    corner, _, value = text.partition("=")
    try:
        return corner, cdl.value(value)
    except cdl.CdlError as problem:
        raise argparse.ArgumentTypeError(f"{text}: {problem}") from None


def point_line(point):
    bound = " (5 ns bound)" if point.bound else ""
    return (f"{point.device} m1={point.stored} {point.corner} L={point.length:.6g} um: "
            f"rejects {point.seconds * 1e12:.1f} ps{bound}, {point.runs} runs, {point.cpu:.1f} CPU s")


def result_lines(result):
    search = "lesser-margin search after the tt check" if result.lesser else "ss search, tt check passed"
    margins = ", ".join(f"{corner} {result.margins[corner] * 1e12:+.1f} ps"
                        f"{' or more' if result.bounds[corner] else ''}" for corner in result.margins)
    name = f"{result.device} m1={result.stored}"
    return [f"{name}: L = {result.length:.3f} um ({search}; ss alone {result.first:.3f} um)",
            f"{name}: margin {margins}",
            f"{name}: {result.runs} ngspice runs, {result.cpu / 60:.1f} CPU minutes"]


def set_targets(netlist, corners, work):
    """SET target at SIZED and CHECKED, the logic cells' netlists beside netlist."""
    folder = Path(netlist).parent
    netlists = {name: folder / f"{name}.spice" for name in setwidth.TARGET_CELLS}
    netlists[CELL] = Path(netlist)
    targets = {}
    for name in (SIZED, CHECKED):
        found = setwidth.target(corners[name], netlists, Path(work) / name)
        print(f"target {name}: {found.width * 1e12:.1f} ps at {found.case}", flush=True)
        targets[name] = found.width
    return targets


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.sizing",
                                     description=f"Pass-transistor lengths of {CELL}")
    parser.add_argument("--target", type=target, nargs="+",
                        help="target by corner, e.g. tt=359p ss=485p; by default the SET bench's at Q_SET")
    parser.add_argument("--device", choices=(*STORED, "both"), default="both")
    parser.add_argument("--netlist", default=str(NETLIST), help=f"extracted netlist with {CELL}")
    parser.add_argument("--work", default="build/sizing", help="run folders")
    args = parser.parse_args(argv)

    devices = list(STORED) if args.device == "both" else [args.device]
    failed = False
    try:
        corners = cornerlib.load()
        if args.target:
            targets = dict(args.target)
            if len(targets) != len(args.target):
                raise SizingError("a corner has two targets")
        else:
            targets = set_targets(args.netlist, corners, Path(args.work) / "targets")
        unused = sorted(set(targets) - {SIZED, CHECKED})
        if unused:
            raise SizingError(f"the sizing uses targets at {SIZED} and {CHECKED} only, not at {', '.join(unused)}")
        check_targets(targets)
        for device in devices:
            rejection_width = simulation(args.netlist, device, corners, args.work)
            result = size(device, rejection_width, targets, show=lambda point: print(point_line(point), flush=True))
            for line in result_lines(result):
                print(line, flush=True)
            negative = [corner for corner, margin in result.margins.items() if margin < 0]
            if negative:
                print(f"apsel.studies.sizing: {device} has a negative margin at {', '.join(negative)}", file=sys.stderr)
                failed = True
    except (SizingError, setwidth.SetError, rejection.RejectionError, SpiceError, cornerlib.CornerError,
            OSError) as problem:
        print(f"apsel.studies.sizing: {problem}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
