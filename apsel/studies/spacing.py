# ----------------------------------------------------------------------------
# spacing.py    Drain-diffusion spacing of sensitive node pairs
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from apsel import ties
from apsel.layers import LAYERS

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
COMMAND = "apsel.studies.spacing"

# Layers
DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")
TEXTS = ("Metal1.text", "Metal2.text")
IGNORED = ("prBoundary", "Metal1.pin", "Metal2.pin")
THICK_OXIDE = (44, 0)               # ThickGateOx.drawing, read here only
ABUTMENT = 0.001                    # um, width each side of a butted S/D and tap edge, as in the kit's deck

# Device classes, spelled as the SPICE reader spells the kit's models
LV_NMOS, LV_PMOS = "SG13_LV_NMOS", "SG13_LV_PMOS"
HV_NMOS, HV_PMOS = "SG13_HV_NMOS", "SG13_HV_PMOS"


class SpacingError(Exception):
    """A layout, a schematic or a net that the spacing study can't use."""


# ----------------------------------------------------------------------------
# Cells and pairs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Target:
    """A cell to measure: its GDS, its schematic and its node pairs (net, net)."""
    cell: str
    gds: Path
    schematic: Path
    pairs: tuple


@dataclass(frozen=True)
class Spacing:
    cell: str
    pair: tuple                     # (net, net), schematic names as given
    distance: float                 # um, 0 where the diffusions touch or overlap
    points: tuple                   # ((x, y), (x, y)) um, on the first net's diffusion, then the second's

    @property
    def label(self):
        return f"{self.pair[0]}-{self.pair[1]}"


FLIPFLOP = Target(
    "aplv_dffpg", ROOT / "build" / "gds" / "aplv_dffpg.gds", ROOT / "cells" / "aplv_dffpg" / "aplv_dffpg.cdl",
    # C-element inputs, first filter stage, secondary latch
    (("m1", "gd"), ("m1", "gdp"), ("m1", "m2"), ("s1", "s2")))

# In the kit's CDL, MN4 and MP4 pass Db onto net6, MN8 and MP8 invert net6
# onto net4, and MN5, MN6, MP5, MP6 feed net4 back; MN9 and MP9 pass net4
# onto net5, MN12 and MP12 drive net2 from net5, and MN10, MN11, MP10,
# MP11 feed net2 back.
KIT_PAIRS = (("net6", "net4"), ("net5", "net2"))
KIT_CELL = "sg13g2_dfrbp_1"


def kit_target(pdk_root=None, kit=KIT):
    """The kit's sg13g2_dfrbp_1, read from the kit's own GDS and CDL."""
    if kit != KIT:
        raise SpacingError(f"kit '{kit}' is not supported: the pairs are named for {KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SpacingError("PDK_ROOT is not set, so the kit's cell library can't be found")
    base = Path(root) / kit
    return Target(KIT_CELL, base / KIT_GDS, base / KIT_CDL, KIT_PAIRS)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

class Reader(db.NetlistSpiceReaderDelegate):
    """MOS lines as three-terminal devices; any other element is set aside by circuit.

    The bulk terminal is dropped on purpose: the project's cells carry no
    well taps of their own, so their wells float in the cell's layout.
    """

    def __init__(self):
        super().__init__()
        self.dropped = {}

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "M" or len(nets) != 4:
            self.dropped.setdefault(circuit.name.upper(), []).append(f"{element}{name}")
            return True

        # The reader puts in a default for a w or l left out, which the
        # comparison then rejects.
        width, length = parameters.get("W", 0.0), parameters.get("L", 0.0)
        if not (width > 0 and length > 0):
            self.error(f"the device M{name} has a w or an l that is not positive")
        netlist = circuit.netlist()
        kind = netlist.device_class_by_name(model)
        if kind is None:
            kind = db.DeviceClassMOS3Transistor()
            kind.name = model
            netlist.add(kind)
        device = circuit.create_device(kind, name)
        for terminal, net in zip("SGD", nets):
            device.connect_terminal(terminal, net)

        # w is the total width of all fingers (ng); m multiplies it
        device.set_parameter("W", width * 1e6 * parameters.get("M", 1.0))
        device.set_parameter("L", length * 1e6)
        return True


def descendants(circuit):
    found = [circuit]
    for child in circuit.each_child():
        found += descendants(child)
    return found


def schematic(path, cell):
    """The subcircuit cell of the CDL or SPICE file path, flattened, alone in its netlist."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"the schematic {path} is missing")
    reader = Reader()
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(reader))
    except RuntimeError as problem:
        raise SpacingError(f"can't read the schematic {path}: {problem}") from None
    top = netlist.circuit_by_name(cell)
    if top is None:
        raise SpacingError(f"the schematic {path} has no subcircuit {cell}")

    # the cell and its subcircuits
    kept = descendants(top)
    names = {circuit.name.upper() for circuit in kept}
    for circuit in list(netlist.each_circuit()):
        if circuit.name.upper() not in names:
            netlist.remove(circuit)
    for name in sorted(names):
        if name in reader.dropped:
            raise SpacingError(f"the schematic of {cell} in {path} has elements other than MOS devices: "
                               f"{' '.join(reader.dropped[name])}")

    netlist.flatten()
    netlist.combine_devices()
    return netlist


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@dataclass
class Extraction:
    lvs: object                     # db.LayoutVsSchematic
    diffusions: tuple               # S/D regions, nMOS and pMOS
    dbu: float                      # um


def load(gds, cell):
    """A flat copy of cell read from gds."""
    try:
        layout, found = ties.load(gds, cell)
    except ties.TieError as problem:
        raise SpacingError(str(problem)) from None
    found.flatten(True)
    return layout, found


def check_layers(layout, cell):
    """An error for a layer with shapes in cell that the extraction does not read."""
    known = {LAYERS[name] for name in (*DRAWN, *TEXTS, *IGNORED)} | {THICK_OXIDE}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in known or cell.bbox_per_layer(index).empty():
            continue
        # The kit's deck excludes gates under nSD, Substrate and other marks,
        # and a Metal3 route would join nets; none of that is modelled here.
        raise SpacingError(f"{cell.name} has shapes on layer {info.layer}/{info.datatype}, "
                           f"which this extraction does not read")


def extract(layout, cell):
    """Devices and nets of cell, after the kit's LVS deck without its bulk terminals."""
    check_layers(layout, cell)
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: lvs.make_layer(layout.layer(*LAYERS[name]), name) for name in DRAWN}
    texts = {name: lvs.make_text_layer(layout.layer(*LAYERS[name]), name) for name in TEXTS}
    activ, poly, cont = drawn["Activ"], drawn["GatPoly"], drawn["Cont"]
    metal1, via1, metal2 = drawn["Metal1"], drawn["Via1"], drawn["Metal2"]
    implant, well = drawn["pSD"], drawn["NWell"]
    thick = lvs.make_layer(layout.layer(*THICK_OXIDE), "ThickGateOx")

    # gates
    n_active = activ - implant
    p_active = activ & implant
    n_gates = n_active & poly
    p_gates = p_active & poly

    # source and drain, taps
    n_diffusion = (n_active - well).interacting(n_gates) - n_gates
    p_diffusion = (p_active & well).interacting(p_gates) - p_gates
    n_taps = (n_active & well) - poly
    p_taps = (p_active - well) - poly

    # butted source and tap
    width = round(ABUTMENT / layout.dbu)
    n_butted = (n_diffusion.edges() & p_taps.edges()).extended(width, width, width, width, False)
    p_butted = (p_diffusion.edges() & n_taps.edges()).extended(width, width, width, width, False)
    derived = {"n_gates": n_gates, "p_gates": p_gates, "n_diffusion": n_diffusion, "p_diffusion": p_diffusion,
               "n_taps": n_taps, "p_taps": p_taps, "n_butted": n_butted, "p_butted": p_butted}
    for name, region in derived.items():
        lvs.register(region, name)

    # devices
    for kind, gates, diffusion in ((LV_NMOS, n_gates - thick, n_diffusion), (HV_NMOS, n_gates & thick, n_diffusion),
                                   (LV_PMOS, p_gates - thick, p_diffusion), (HV_PMOS, p_gates & thick, p_diffusion)):
        lvs.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": diffusion, "G": gates, "tS": diffusion, "tD": diffusion, "tG": poly})

    # connections
    for layer in (poly, cont, metal1, via1, metal2, n_diffusion, p_diffusion, n_taps, p_taps):
        lvs.connect(layer)
    for lower, upper in ((poly, cont), (n_diffusion, cont), (p_diffusion, cont), (n_taps, cont), (p_taps, cont),
                         (cont, metal1), (metal1, via1), (via1, metal2),
                         (n_diffusion, n_butted), (n_butted, p_taps), (p_diffusion, p_butted), (p_butted, n_taps),
                         (metal1, texts["Metal1.text"]), (metal2, texts["Metal2.text"])):
        lvs.connect(lower, upper)

    lvs.extract_netlist()
    lvs.netlist().combine_devices()
    return Extraction(lvs, (n_diffusion, p_diffusion), layout.dbu)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)


def named(item):
    return item.expanded_name() if item is not None else "(none)"


def mismatches(xref, limit=6):
    """A few unmatched nets and devices, layout name first."""
    found = []
    for circuits in xref.each_circuit_pair():
        for pair in xref.each_net_pair(circuits):
            if pair.status() not in MATCHED:
                found.append(f"net {named(pair.first())}/{named(pair.second())}")
        for pair in xref.each_device_pair(circuits):
            if pair.status() not in MATCHED:
                found.append(f"device {named(pair.first())}/{named(pair.second())}")
    shown = ", ".join(found[:limit]) + (f" and {len(found) - limit} more" if len(found) > limit else "")
    return shown or "no net or device mismatch reported"


def compare(extraction, reference, cell):
    """Compares the layout of cell with its schematic; an error naming cell if they differ."""
    lvs = extraction.lvs
    layout_circuit = lvs.netlist().circuit_by_name(cell)
    schematic_circuit = reference.circuit_by_name(cell)
    if layout_circuit is None or schematic_circuit is None:
        raise SpacingError(f"{cell} is missing from its extracted or its schematic netlist")
    lvs.reference = reference
    comparer = db.NetlistComparer()
    comparer.same_circuits(layout_circuit, schematic_circuit)
    if not lvs.compare(comparer):
        raise SpacingError(f"the layout of {cell} does not match its schematic: {mismatches(lvs.xref())}")


def layout_net(extraction, cell, name):
    """The extracted net that the comparison pairs with the schematic net name of cell."""
    xref = extraction.lvs.xref()
    schematic_circuit = extraction.lvs.reference.circuit_by_name(cell)
    net = schematic_circuit.net_by_name(name)
    if net is None:
        raise SpacingError(f"the schematic of {cell} has no net {name}")
    circuits = next(pair for pair in xref.each_circuit_pair()
                    if pair.second() is not None and pair.second().name == schematic_circuit.name)
    match = next((pair for pair in xref.each_net_pair(circuits)
                  if pair.second() is not None and pair.second().name == net.name), None)
    if match is None or match.first() is None or match.status() not in MATCHED:
        raise SpacingError(f"the net {name} of {cell} has no match in the layout")
    if match.status() == db.NetlistCrossReference.MatchWithWarning:
        raise SpacingError(f"the net {name} of {cell} matches a layout net only by a guess among equals")

    # A label of another name on the matched net is a mislabel, or a swap
    # of nets that the topology allows.
    labels = [text for text in match.first().name.split(",") if text]
    if labels and not any(text.upper() == net.name.upper() for text in labels):
        raise SpacingError(f"the net {name} of {cell} matches the layout net labelled {match.first().name}")
    return match.first()


# ----------------------------------------------------------------------------
# Distance
# ----------------------------------------------------------------------------

def diffusion(extraction, cell, name):
    """S/D diffusion polygons of the schematic net name, nMOS and pMOS, in database units."""
    net = layout_net(extraction, cell, name)
    found = []
    for region in extraction.diffusions:
        found += [db.Polygon(polygon) for polygon in extraction.lvs.shapes_of_net(net, region, True).each()]

    # A diffusion comes back once for the net and once more for each
    # device terminal on it
    found = list(dict.fromkeys(found))
    if not found:
        raise SpacingError(f"the net {name} of {cell} has no drain diffusion")
    return found


def nearest(point, edge):
    """Distance from point to the segment edge, and the nearest point of the segment."""
    x, y = float(point.x), float(point.y)
    x1, y1, x2, y2 = float(edge.p1.x), float(edge.p1.y), float(edge.p2.x), float(edge.p2.y)
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    share = 0.0 if length == 0 else min(1.0, max(0.0, ((x - x1) * dx + (y - y1) * dy) / length))
    px, py = x1 + share * dx, y1 + share * dy
    return math.hypot(x - px, y - py), (px, py)


def least(first, second):
    """Least edge-to-edge distance between two sets of polygons, and a point on each.

    Distances and points are in the polygons' units. Where the sets overlap
    the distance is 0 and both points are the centre of the overlap. Two
    boundaries that don't cross are nearest at a vertex of one of them, so
    vertices against edges, both ways, cover every case.
    """
    first, second = list(first), list(second)
    if not first or not second:
        raise SpacingError("a distance needs a shape on each side")
    overlap = db.Region(first) & db.Region(second)
    if not overlap.is_empty():
        centre = overlap.bbox().center()
        return 0.0, (float(centre.x), float(centre.y)), (float(centre.x), float(centre.y))

    best = (math.inf, None, None)
    for one in first:
        for other in second:
            for edge in other.each_edge():
                for point in (corner.p1 for corner in one.each_edge()):
                    distance, at = nearest(point, edge)
                    if distance < best[0]:
                        best = (distance, (float(point.x), float(point.y)), at)
            for edge in one.each_edge():
                for point in (corner.p1 for corner in other.each_edge()):
                    distance, at = nearest(point, edge)
                    if distance < best[0]:
                        best = (distance, at, (float(point.x), float(point.y)))
    return best


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(target):
    """A Spacing for each pair of target, after a comparison of layout and schematic."""
    if not target.pairs:
        raise SpacingError(f"no node pair to measure in {target.cell}")
    layout, cell = load(target.gds, target.cell)
    reference = schematic(target.schematic, target.cell)
    extraction = extract(layout, cell)
    compare(extraction, reference, target.cell)
    found = []
    for first, second in target.pairs:
        distance, one, other = least(diffusion(extraction, target.cell, first),
                                     diffusion(extraction, target.cell, second))
        scale = extraction.dbu
        points = ((one[0] * scale, one[1] * scale), (other[0] * scale, other[1] * scale))
        found.append(Spacing(target.cell, (first, second), distance * scale, points))
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def point(xy):
    return f"({xy[0]:.3f}, {xy[1]:.3f})"


def row(spacing):
    return (f"{spacing.cell:<16} {spacing.label:<10} {spacing.distance:>8.3f}   "
            f"{point(spacing.points[0])} {point(spacing.points[1])}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {COMMAND}",
                                     description="Least distance between the drain diffusions of each sensitive "
                                                 "node pair of aplv_dffpg and of the kit's sg13g2_dfrbp_1")
    parser.add_argument("--gds", default=str(FLIPFLOP.gds), help=f"layout of {FLIPFLOP.cell}")
    parser.add_argument("--schematic", default=str(FLIPFLOP.schematic), help=f"schematic of {FLIPFLOP.cell}")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="kit root ($PDK_ROOT)")
    args = parser.parse_args(argv)
    failed = False
    print(f"{'cell':<16} {'pair':<10} {'least um':>8}   at")
    for cell in (FLIPFLOP.cell, KIT_CELL):
        try:
            if cell == FLIPFLOP.cell:
                target = Target(cell, Path(args.gds), Path(args.schematic), FLIPFLOP.pairs)
            else:
                target = kit_target(args.pdk_root)
            for found in measure(target):
                print(row(found))
        except SpacingError as problem:
            print(f"{COMMAND}: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
