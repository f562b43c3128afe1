# ----------------------------------------------------------------------------
# __main__.py    Characterise the library at each corner
# ----------------------------------------------------------------------------

import argparse
import resource
import sys
import time
from pathlib import Path

from apsel import lef, library
from apsel.characterise import (combinational, corners as cornerlib, liberty, measure, sequential, spice,
                                statetable)

LIBRARY_NAME = "apsel"


def kind(cell):
    if isinstance(cell.storage, library.FlipFlop):
        return sequential
    if isinstance(cell.storage, library.Statetable):
        return statetable
    return combinational


def views(cells, corner, results, lefs, notes):
    out = []
    for cell in cells:
        width, height = lef.size(Path(lefs) / cell.name / f"{cell.name}.lef", cell.name)
        if kind(cell) is sequential:
            figures = sequential.reduce(cell, corner, results)
            out.append(liberty.CellView(cell.name, width * height, **figures.view_parts))
            notes += [f"{cell.name} push-out pad at {corner.name}, D {edge}: {pad * 1e12:.1f} ps above the "
                      f"setup boundary of {boundary * 1e12:.1f} ps" for edge, (boundary, pad) in figures.pushout.items()]
            continue
        if kind(cell) is statetable:
            out.append(liberty.CellView(cell.name, width * height, **statetable.reduce(cell, corner, results)))
            continue
        leakage = combinational.leakage(cell, corner, results[f"{corner.name}/{cell.name}/leakage"])
        if cell.physical:
            out.append(liberty.CellView(cell.name, width * height, {"": p for _, p in leakage.values()},
                                        physical=True, filler=cell.filler))
            continue
        arcs, capacitance = combinational.reduce(cell, corner, results)
        out.append(liberty.CellView(cell.name, width * height,
                                    {liberty.when(state): power for state, power in leakage.values()},
                                    dict(cell.functions), capacitance, arcs,
                                    combinational.SLEWS, combinational.loads(cell)))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apsel.characterise",
                                     description="Write the Liberty of each corner from the extracted netlists")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lefs", default="cells", help="folder of CELL/CELL.lef")
    parser.add_argument("--limits", default=str(cornerlib.LIMITS))
    parser.add_argument("--work", default="build/characterise", help="run folders")
    parser.add_argument("--workers", type=int, default=0, help="processes; default: one a core")
    parser.add_argument("-o", "--output", default="build/lib", help="folder of the Liberty files")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        known = cornerlib.load(args.limits)
        unknown = [c for c in args.corners if c not in known]
        if unknown:
            raise cornerlib.CornerError(f"{args.limits} has no corner {', '.join(unknown)}")
        cells = [library.cell(name) for name in args.cells]
        model_library, _ = cornerlib.models()
        jobs = []
        for name in args.corners:
            for cell in cells:
                netlist = Path(args.netlists) / f"{cell.name}.spice"
                folder = Path(args.work) / name / cell.name
                jobs += kind(cell).jobs(cell, known[name], netlist, model_library, folder)
        cpu = {}
        results = spice.run_all(jobs, args.workers or None, cpu)
        texts, notes = {}, []
        for name in args.corners:
            corner = known[name]
            texts[Path(args.output) / f"{LIBRARY_NAME}_{name}.lib"] = liberty.write(
                f"{LIBRARY_NAME}_{name}", corner, views(cells, corner, results, args.lefs, notes),
                combinational.SLEWS, combinational.KIT_LOADS, "the extracted netlists")
    except (cornerlib.CornerError, library.LibraryError, spice.SpiceError, measure.MeasureError,
            liberty.LibertyError, lef.LefError) as problem:
        print(f"apsel.characterise: {problem}", file=sys.stderr)
        return 1

    # Every corner or none
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for note in notes:
        print(f"apsel.characterise: {note}")
    for name in args.corners:
        seconds = sum(value for job, value in cpu.items() if job.startswith(f"{name}/"))
        print(f"apsel.characterise: {name}: {seconds:.1f} s of CPU in its ngspice runs")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"apsel.characterise: wrote {', '.join(str(p) for p in texts)} from {len(jobs)} ngspice runs "
          f"in {time.time() - started:.1f} s, {used.ru_utime + used.ru_stime:.1f} s of CPU in the runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
