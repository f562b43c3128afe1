# ----------------------------------------------------------------------------
# cell.py    Common frame of the layout generators
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from apsel import pcells
from apsel import template as tpl
from apsel.layers import LAYERS, index
from apsel.pcells import Box

TEXT_LAYERS = {"Metal1.text", "Metal2.text"}


class CellBuilder:
    """A top cell on the template, built from the project's PCells."""

    def __init__(self, name, sites, template=None):
        self.t = template or tpl.load()
        self.rules = self.t.rules
        pcells.register(self.t)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.sites = sites
        self.width = round(sites * self.t.site, 4)
        self.top = self.layout.create_cell(name)

    def place(self, pcell, x=0.0, y=0.0, **params):
        cell = self.layout.create_cell(pcell, pcells.LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"the PCell {pcell} is not in the {pcells.LIBRARY} library")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def frame(self, **params):
        return self.place("Frame", sites=self.sites, **params)

    def box(self, layer, box):
        pcells.draw(self.top, layer, box)

    def pin(self, net, box):
        self.place("Pin", net=net, box=",".join(str(v) for v in (box.left, box.bottom, box.right, box.top)))

    def rail_pins(self):
        half = self.t.rail_width / 2
        self.pin("VSS", Box(0, -half, self.width, half))
        self.pin("VDD", Box(0, round(self.t.height - half, 4), self.width, round(self.t.height + half, 4)))

    def label(self, net, x, y):
        """Metal1 text, not a pin, for a net that a bench probes or strikes."""
        pcells.text(self.top, "Metal1.text", net, x, y)

    def finish(self):
        """Flatten, merge each drawn layer, and drop the library's cells."""
        self.top.flatten(-1, True)
        for name in LAYERS:
            if name in TEXT_LAYERS:
                continue
            layer = index(self.layout, name)
            merged = db.Region(self.top.shapes(layer)).merged()
            self.top.shapes(layer).clear()
            self.top.shapes(layer).insert(merged)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        return self.top

    def write(self, path):
        self.finish()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


def main(build, name):
    """Command line of one generator: writes build/gds/CELL.gds or -o PATH."""
    parser = argparse.ArgumentParser(description=f"Write the layout of {name}")
    parser.add_argument("-o", "--output", default=f"build/gds/{name}.gds")
    args = parser.parse_args()
    try:
        path = build().write(args.output)
    except (tpl.TemplateError, ValueError, RuntimeError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {path}")
    return 0


def generator(name, root=None):
    """The layout generator module of one cell, cells/CELL/CELL.py."""
    import importlib.util

    root = Path(root) if root else Path(__file__).resolve().parents[1]
    path = root / "cells" / name / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"no layout generator for {name} at {path}")
    spec = importlib.util.spec_from_file_location(f"apsel_cells_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
