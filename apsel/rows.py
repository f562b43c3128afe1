# ----------------------------------------------------------------------------
# rows.py    Row ends and tap spacing of a placed block
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from apsel import lef

TAP = "aplv_tap"
FILL = "aplv_fill_1"
PLACEMENTS = {"PLACED", "FIXED", "COVER"}
ORIENTATIONS = {"N", "S", "FN", "FS", "E", "W", "FE", "FW"}
UPRIGHT = {"N", "S", "FN", "FS"}
SECTIONS = {"PROPERTYDEFINITIONS", "VIAS", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES", "BLOCKAGES",
            "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS", "STYLES"}

# A cell keeps its wells where the row puts them only with the row's own
# orientation or its mirror about the y axis
ROW_ORIENTATIONS = {"N": {"N", "FN"}, "FN": {"N", "FN"}, "S": {"S", "FS"}, "FS": {"S", "FS"}}


class RowError(Exception):
    """The DEF or LEF can't be read."""


@dataclass
class Instance:
    name: str
    master: str
    x: int
    y: int
    orient: str
    line: int
    width: int = 0
    height: int = 0

    @property
    def right(self):
        return self.x + self.width


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int
    line: int
    height: int = 0
    members: list = field(default_factory=list)

    @property
    def right(self):
        return self.x + self.count * self.step


@dataclass
class Design:
    units: int
    rows: list
    instances: list


# ----------------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------------

def read_def(path):
    """Units, ROW statements and placed COMPONENTS of a DEF."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"the DEF {path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise RowError(f"can't read the DEF {path}: {problem}") from None

    units, rows, instances, declared = None, [], None, None
    at = 0
    while at < len(lines):
        words = lines[at].split()
        if words[:1] == ["UNITS"]:
            if len(words) != 5 or words[1:3] != ["DISTANCE", "MICRONS"] or words[4] != ";":
                raise RowError(f"{path}:{at + 1}: can't read {lines[at].strip()!r}")
            units = _integer(words[3], path, at)
            if units <= 0:
                raise RowError(f"{path}:{at + 1}: units of {units} per micron")
        elif words[:1] == ["ROW"]:
            rows.append(_row(words, path, at))
        elif words[:1] and words[0] in SECTIONS:
            at = _skip(lines, at, words[0], path)
        elif words[:1] == ["COMPONENTS"]:
            if instances is not None:
                raise RowError(f"{path}:{at + 1}: a second COMPONENTS section")
            if len(words) != 3 or words[2] != ";":
                raise RowError(f"{path}:{at + 1}: can't read {lines[at].strip()!r}")
            declared = _integer(words[1], path, at)
            instances, at = _components(lines, at + 1, path)
        at += 1

    if units is None:
        raise RowError(f"{path} has no UNITS DISTANCE MICRONS statement")
    if not rows:
        raise RowError(f"{path} has no ROW statement")
    if instances is None:
        raise RowError(f"{path} has no COMPONENTS section")
    if len(instances) != declared:
        raise RowError(f"{path}: COMPONENTS declares {declared} instances but holds {len(instances)}")
    names = set()
    for instance in instances:
        if instance.name in names:
            raise RowError(f"{path}:{instance.line}: instance {instance.name} appears twice")
        names.add(instance.name)
    return Design(units, rows, instances)


def _skip(lines, start, section, path):
    # PROPERTYDEFINITIONS may hold lines that begin with ROW
    for at in range(start + 1, len(lines)):
        if lines[at].split()[:2] == ["END", section]:
            return at
    raise RowError(f"{path}:{start + 1}: {section} has no END {section}")


def _integer(word, path, at):
    try:
        return int(word)
    except ValueError:
        raise RowError(f"{path}:{at + 1}: {word!r} is not a whole number") from None


def _row(words, path, at):
    # ROW name site x y orient [DO count BY 1 [STEP x 0]] ;
    if words[-1] != ";" or len(words) not in (7, 11, 14):
        raise RowError(f"{path}:{at + 1}: can't read {' '.join(words)!r}")
    name, site = words[1], words[2]
    x, y = _integer(words[3], path, at), _integer(words[4], path, at)
    orient = words[5]
    if orient not in ROW_ORIENTATIONS:
        raise RowError(f"{path}:{at + 1}: row {name} has orientation {orient}, not one of N, FN, S, FS")
    count, step = 1, None
    if len(words) >= 11:
        if words[6] != "DO" or words[8] != "BY":
            raise RowError(f"{path}:{at + 1}: can't read {' '.join(words)!r}")
        count, across = _integer(words[7], path, at), _integer(words[9], path, at)
        if across != 1:
            raise RowError(f"{path}:{at + 1}: row {name} is a column of {across} sites; only horizontal rows are read")
    if len(words) == 14:
        if words[10] != "STEP" or _integer(words[12], path, at) != 0:
            raise RowError(f"{path}:{at + 1}: can't read {' '.join(words)!r}")
        step = _integer(words[11], path, at)
    if count < 1:
        raise RowError(f"{path}:{at + 1}: row {name} has {count} sites")
    return Row(name, site, x, y, orient, count, step, at + 1)


def _components(lines, start, path):
    """Instances up to END COMPONENTS, and the index of that line."""
    instances, statement, first = [], [], None
    for at in range(start, len(lines)):
        words = lines[at].split()
        if words[:2] == ["END", "COMPONENTS"]:
            if statement:
                raise RowError(f"{path}:{first + 1}: statement not closed by ';' before END COMPONENTS")
            return instances, at
        for word in words:
            if first is None:
                first = at
            if word == ";":
                instances.append(_instance(statement, path, first))
                statement, first = [], None
            else:
                statement.append(word)
    raise RowError(f"{path}: COMPONENTS has no END COMPONENTS")


def _instance(words, path, at):
    text = " ".join(words)
    if len(words) < 3 or words[0] != "-":
        raise RowError(f"{path}:{at + 1}: can't read component {text!r}")
    name, master = words[1], words[2]
    place = None
    rest = words[3:]
    while rest:
        if rest[0] != "+" or len(rest) < 2:
            raise RowError(f"{path}:{at + 1}: can't read component {text!r}")
        keyword = rest[1]
        if keyword in PLACEMENTS:
            if len(rest) < 7 or rest[2] != "(" or rest[5] != ")":
                raise RowError(f"{path}:{at + 1}: can't read the placement of {name}: {text!r}")
            if place is not None:
                raise RowError(f"{path}:{at + 1}: {name} is placed twice")
            x, y, orient = _integer(rest[3], path, at), _integer(rest[4], path, at), rest[6]
            if orient not in ORIENTATIONS:
                raise RowError(f"{path}:{at + 1}: {name} has orientation {orient!r}")
            place = (x, y, orient)
            rest = rest[7:]
        elif keyword == "UNPLACED":
            raise RowError(f"{path}:{at + 1}: {name} is not placed")
        elif keyword in ("SOURCE", "WEIGHT", "EEQMASTER", "REGION") and len(rest) >= 3 and rest[2] != "+":
            rest = rest[3:]
        else:
            raise RowError(f"{path}:{at + 1}: can't read '+ {keyword}' of {name}: {text!r}")
    if place is None:
        raise RowError(f"{path}:{at + 1}: {name} has no placement")
    return Instance(name, master, *place, line=at + 1)


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

def site_size(paths, name):
    """(width, height) in um of the SITE called name."""
    return _size(paths, name, "SITE")


def macro_size(paths, name):
    return _size(paths, name, "MACRO")


def _size(paths, name, kind):
    for path in _existing(paths):
        if any(line.split() == [kind, name] for line in _text(path).splitlines()):
            try:
                return lef.size(path, name, kind)
            except lef.LefError as problem:
                raise RowError(str(problem)) from None
    label = f"SITE {name}" if kind == "SITE" else name
    raise RowError(f"no LEF of {', '.join(str(p) for p in paths)} gives the SIZE of {label}")


def _existing(paths):
    if not paths:
        raise RowError("no LEF given")
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise RowError(f"the LEF {path} is missing")
        yield path


def _text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise RowError(f"can't read the LEF {path}: {problem}") from None


def _units(value, units, what):
    scaled = value * units
    if abs(scaled - round(scaled)) > 1e-6:
        raise RowError(f"{what} of {value} um is not a whole number of DEF units ({units} per um)")
    return round(scaled)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass
class RowReport:
    row: Row
    begins: bool
    ends: bool
    beside_first: str
    beside_last: str
    logic_first: bool
    logic_last: bool
    gaps: list
    empty: int


@dataclass
class Report:
    design: Design
    rows: list
    problems: list
    utilisation: float

    def largest_gap(self):
        """(gap in DEF units, in sites) of the widest tap gap of any row, or None."""
        gaps = [(g, g // r.row.step) for r in self.rows for g in r.gaps]
        return max(gaps) if gaps else None


def study(design, lefs, tap=TAP, fill=FILL):
    """Group the instances into rows and read each row's ends and taps."""
    units = design.units
    sizes = {}
    for master in sorted({i.master for i in design.instances}):
        width, height = macro_size(lefs, master)
        sizes[master] = (_units(width, units, f"{master}'s width"), _units(height, units, f"{master}'s height"))
    sites = {}
    for row in design.rows:
        if row.site not in sites:
            width, height = site_size(lefs, row.site)
            sites[row.site] = (_units(width, units, f"site {row.site}'s width"),
                               _units(height, units, f"site {row.site}'s height"))
        width, row.height = sites[row.site]
        if row.step is None:
            if row.count > 1:
                raise RowError(f"row {row.name} has {row.count} sites and no STEP")
            row.step = width
        if row.step != width:
            raise RowError(f"row {row.name} steps {row.step} DEF units, not the width {width} of site {row.site}")
    _no_overlapping_rows(design.rows)

    problems = []
    by_y = {}
    for row in design.rows:
        by_y.setdefault(row.y, []).append(row)
    for instance in design.instances:
        instance.width, instance.height = sizes[instance.master]
        if instance.orient not in UPRIGHT:
            problems.append(f"{instance.name} ({instance.master}) is placed rotated ({instance.orient})")
            continue
        home = [r for r in by_y.get(instance.y, []) if r.x <= instance.x and instance.right <= r.right]
        if not home:
            problems.append(f"{instance.name} ({instance.master}) at {_um(instance.x, units)}, "
                            f"{_um(instance.y, units)} lies in no row")
            continue
        row = home[0]
        if (instance.x - row.x) % row.step:
            problems.append(f"{instance.name} ({instance.master}) at x {_um(instance.x, units)} is off "
                            f"the site grid of row {row.name}")
        if instance.height != row.height:
            problems.append(f"{instance.name} ({instance.master}) is {_um(instance.height, units)} um high "
                            f"in row {row.name} of {_um(row.height, units)} um")
        if instance.orient not in ROW_ORIENTATIONS[row.orient]:
            problems.append(f"{instance.name} ({instance.master}) is placed {instance.orient} "
                            f"in row {row.name} of orientation {row.orient}")
        row.members.append(instance)

    reports = [_read_row(row, tap, fill, units, problems) for row in design.rows]
    core = sum(r.count * r.step * r.height for r in design.rows)
    used = sum(i.width * i.height for i in design.instances if i.master != fill)
    return Report(design, reports, problems, used / core)


def _no_overlapping_rows(rows):
    ordered = sorted(rows, key=lambda r: (r.y, r.x))
    for a, b in zip(ordered, ordered[1:]):
        if a.y == b.y and b.x < a.right:
            raise RowError(f"rows {a.name} and {b.name} overlap")
    for a in rows:
        for b in rows:
            if a is not b and a.y < b.y < a.y + a.height and a.x < b.right and b.x < a.right:
                raise RowError(f"rows {a.name} and {b.name} overlap")


def _read_row(row, tap, fill, units, problems):
    members = sorted(row.members, key=lambda i: i.x)
    row.members = members
    for a, b in zip(members, members[1:]):
        if b.x < a.right:
            problems.append(f"{a.name} ({a.master}) and {b.name} ({b.master}) overlap by "
                            f"{_um(a.right - b.x, units)} um in row {row.name}")
    if not members:
        problems.append(f"row {row.name} holds no instance")
        return RowReport(row, False, False, "empty", "empty", False, False, [], row.count)

    first, last = members[0], members[-1]
    begins = first.master == tap and first.x == row.x
    ends = last.master == tap and last.right == row.right
    if not begins:
        problems.append(f"row {row.name} begins with {_start(first, row.x, row.step, True)}, not the end cell {tap}")
    if not ends:
        problems.append(f"row {row.name} ends with {_start(last, row.right, row.step, False)}, not the end cell {tap}")

    beside_first = _beside(members, 0, 1) if begins else "none"
    beside_last = _beside(members, len(members) - 1, -1) if ends else "none"
    others = {tap, fill, "empty", "none"}
    taps = [i for i in members if i.master == tap]
    gaps = [b.x - a.x for a, b in zip(taps, taps[1:])]
    empty = row.count - sum(min(i.right, row.right) - max(i.x, row.x) for i in members) // row.step
    return RowReport(row, begins, ends, beside_first, beside_last, beside_first not in others,
                     beside_last not in others, gaps, empty)


def _start(instance, edge, step, left):
    gap = (instance.x - edge) if left else (edge - instance.right)
    if gap:
        return f"{gap // step} empty sites before {instance.name} ({instance.master})"
    return f"{instance.name} ({instance.master})"


def _beside(members, at, direction):
    end = members[at]
    neighbour = at + direction
    if not 0 <= neighbour < len(members):
        return "empty"
    other = members[neighbour]
    touching = other.x == end.right if direction > 0 else other.right == end.x
    return other.master if touching else "empty"


def _um(value, units):
    text = f"{value / units:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def lines(report):
    """One line a row, then the summary figures."""
    units = report.design.units
    table = []
    for entry in report.rows:
        row = entry.row
        first = row.members[0] if row.members else None
        last = row.members[-1] if row.members else None
        steps = [g // row.step for g in entry.gaps]
        table.append([
            f"row {row.name}",
            f"y={_um(row.y, units)}",
            f"first={first.name}/{first.master}" if first else "first=none",
            f"last={last.name}/{last.master}" if last else "last=none",
            f"end_first={_yes(entry.begins)}",
            f"end_last={_yes(entry.ends)}",
            f"beside_first={entry.beside_first}",
            f"beside_last={entry.beside_last}",
            f"logic_first={_yes(entry.logic_first)}",
            f"logic_last={_yes(entry.logic_last)}",
            f"tap_gaps_sites={','.join(str(s) for s in steps) or 'none'}",
            f"tap_gaps_um={','.join(_um(g, units) for g in entry.gaps) or 'none'}",
            f"largest_um={_um(max(entry.gaps), units) if entry.gaps else 'none'}",
            f"empty_sites={entry.empty}",
        ])
    widths = [max(len(r[c]) for r in table) for c in range(len(table[0]))] if table else []
    out = ["  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in table]

    largest = report.largest_gap()
    out += [
        f"rows.count = {len(report.rows)}",
        f"rows.instances = {len(report.design.instances)}",
        f"rows.end_first = {sum(r.begins for r in report.rows)}",
        f"rows.end_last = {sum(r.ends for r in report.rows)}",
        f"rows.logic_first = {sum(r.logic_first for r in report.rows)}",
        f"rows.logic_last = {sum(r.logic_last for r in report.rows)}",
        f"rows.tap_gap_sites = {largest[1] if largest else 'none'}",
        f"rows.tap_gap_um = {_um(largest[0], units) if largest else 'none'}",
        f"rows.utilisation = {report.utilisation:.4f}",
    ]
    return out


def _yes(value):
    return "yes" if value else "no"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Row ends and tap spacing of a placed DEF")
    parser.add_argument("--def", dest="def_path", required=True, help="placed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files with the SITE and every master")
    parser.add_argument("--tap", default=TAP, help="end cell and well tap")
    parser.add_argument("--fill", default=FILL, help="filler")
    parser.add_argument("--logic-ends", action="store_true",
                        help="fail unless a row begins and a row ends with a logic cell beside the end cell")
    args = parser.parse_args(argv)
    try:
        report = study(read_def(args.def_path), args.lef, args.tap, args.fill)
    except (RowError, lef.LefError, OSError, UnicodeDecodeError) as problem:
        print(f"apsel.rows: {problem}", file=sys.stderr)
        return 1

    for line in lines(report):
        print(line)
    problems = list(report.problems)
    if args.logic_ends:
        if not any(r.logic_first for r in report.rows):
            problems.append(f"no row begins with a logic cell beside the end cell {args.tap}")
        if not any(r.logic_last for r in report.rows):
            problems.append(f"no row ends with a logic cell beside the end cell {args.tap}")
    for problem in problems:
        print(f"apsel.rows: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
