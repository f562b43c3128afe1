# ----------------------------------------------------------------------------
# guard.py    Guard margin of aplv_dffpg, a signoff bench
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from apsel.characterise.spice import SpiceError
from apsel.studies import rejection, setwidth

CELL = "aplv_dffpg"
LOGIC = ("aplv_inv_s1", "aplv_celem")      # target cells besides the flip-flop
FIGURE = "margin_ps"                        # printed as the guard bench's figure guard.margin_ps


class GuardError(Exception):
    """An input or a result that the guard bench can't use."""


@dataclass(frozen=True)
class Margin:
    target: object                  # setwidth.Target
    widths: tuple                   # rejection.Width of m1 = 0 and m1 = 1
    least: object                   # the lesser of the two widths

    @property
    def seconds(self):
        return self.least.seconds - self.target.width


def margin(target, widths):
    """The lesser rejection width less the SET target, same corner."""
    widths = tuple(widths)
    if sorted(width.stored for width in widths) != [0, 1]:
        raise GuardError(f"the rejection widths are of m1 = {[width.stored for width in widths]}, not of 0 and 1")
    for value in [target.width, *(width.seconds for width in widths)]:
        if not (isinstance(value, float) and math.isfinite(value) and value >= 0):
            raise GuardError(f"a width of {value!r} s can't be judged")
    least = min(widths, key=lambda width: width.seconds)
    return Margin(target, widths, least)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def netlists(cell_netlist, folder):
    """Extracted netlists of the target cells: the flip-flop's as given, the logic cells' from folder."""
    found = {CELL: Path(cell_netlist)}
    found.update({name: Path(folder) / f"{name}.spice" for name in LOGIC})
    for name, path in found.items():
        if not path.is_file():
            raise GuardError(f"the extracted netlist of {name} is missing: {path}; run 'make extracted' first")
    return found


def measure(header, vdd, corner, cell_netlist, logic_folder, work):
    """SET target and both rejection widths, the two searches beside the SET runs."""
    paths = netlists(cell_netlist, logic_folder)
    work = Path(work)
    with ThreadPoolExecutor(max_workers=2) as pool:
        searches = [pool.submit(rejection.width, paths[CELL], corner, stored, work / f"rejection_m1_{stored}",
                                header=header, vdd=vdd) for stored in (0, 1)]
        target = setwidth.target(header, paths, work / "set", vdd=vdd, workers=1)
        widths = [search.result() for search in searches]
    return margin(target, widths)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.studies.guard",
                                     description=f"Guard-gate rejection width of {CELL} less the widest SET at Q_SET")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header ($SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help=f"extracted {CELL} ($SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"), help="supply, V ($SIGNOFF_VDD)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner label ($SIGNOFF_CORNER)")
    parser.add_argument("--logic", default="build/extracted", help="folder of the logic cells' extracted netlists")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/guard"), help="run folders")
    args = parser.parse_args(argv)
    try:
        if not args.header or not Path(args.header).is_file():
            raise GuardError(f"no model header: {args.header}")
        if not args.netlist or not Path(args.netlist).is_file():
            raise GuardError(f"no netlist of {CELL}: {args.netlist}")
        if not args.corner:
            raise GuardError("no corner label (SIGNOFF_CORNER or --corner)")
        try:
            vdd = float(args.vdd)
        except (TypeError, ValueError):
            raise GuardError(f"no supply voltage (SIGNOFF_VDD or --vdd): {args.vdd!r}") from None
        if not (math.isfinite(vdd) and vdd > 0):
            raise GuardError(f"the supply {args.vdd!r} V is not positive")
        found = measure(args.header, vdd, args.corner, args.netlist, args.logic, Path(args.work) / "guard")
    except (GuardError, setwidth.SetError, rejection.RejectionError, SpiceError, OSError) as problem:
        print(f"apsel.studies.guard: {problem}", file=sys.stderr)
        return 1
    print(f"* target {found.target.width * 1e12:.1f} ps at {found.target.case}, "
          f"{len(found.target.upsets)} target cases upset")
    for width in sorted(found.widths, key=lambda width: width.stored):
        print(f"* rejection {width}")
    bound = " (a lower bound: the lesser width rejects 5 ns)" if found.least.bound else ""
    print(f"* lesser rejection at m1 = {found.least.stored}{bound}")
    print(f"{FIGURE} = {found.seconds * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
