# ----------------------------------------------------------------------------
# lef.py    LEF abstracts written from the drawn geometry
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from apsel import template as tpl
from apsel.layers import LAYERS

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
CLASSES = {"core": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}
HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'

# Layers that carry a pin's net down to its gates and diffusions
CONDUCTORS = ("Metal2", "Via1", "Metal1", "Cont", "GatPoly", "diffusion")
JOINS = (("Metal2", "Via1"), ("Via1", "Metal1"), ("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "diffusion"))


class LefError(Exception):
    """The layout or schematic can't give a true abstract."""


# ----------------------------------------------------------------------------
# Schematic ports
# ----------------------------------------------------------------------------

def cdl_ports(path, cell):
    """Ports of cell in order, with PININFO directions."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"the schematic {path} is missing")
    lines = _joined(path.read_text())
    ports, directions = None, {}
    for at, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            for info in lines[at + 1:]:
                if not info.upper().startswith("*.PININFO"):
                    break
                for item in info.split()[1:]:
                    name, _, kind = item.partition(":")
                    if kind not in DIRECTIONS:
                        raise LefError(f"{path}: PININFO {item!r} has no direction I, O or B")
                    directions[name] = DIRECTIONS[kind]
            break
    if ports is None:
        raise LefError(f"{path} has no subcircuit {cell}")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise LefError(f"{path}: PININFO lacks {', '.join(missing)}")
    return ports, directions


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def _region(cell, name):
    layout = cell.layout()
    number, datatype = LAYERS[name]
    found = layout.find_layer(number, datatype)
    if found is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(found)).merged()


def _labels(cell, name):
    layout = cell.layout()
    number, datatype = LAYERS[name]
    found = layout.find_layer(number, datatype)
    labels = []
    if found is None:
        return labels
    shapes = cell.begin_shapes_rec(found)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * shape.text.trans * db.Point(0, 0)
            labels.append((shape.text.string, point))
        shapes.next()
    return labels


def rectangles(region, dbu):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.num_points() != 4 or db.Polygon(box) != db.Polygon(piece):
                raise LefError(f"metal is not rectilinear near {box.to_dtype(dbu)}")
            boxes.append(box.to_dtype(dbu))
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


# ----------------------------------------------------------------------------
# Antenna areas
# ----------------------------------------------------------------------------

def conductors(cell):
    """Merged regions of every layer in a net's path, diffusion cut by gates."""
    layers = {name: _region(cell, name) for name in CONDUCTORS if name != "diffusion"}
    activ = _region(cell, "Activ")
    layers["diffusion"] = (activ - layers["GatPoly"]).merged()
    layers["channel"] = (activ & layers["GatPoly"]).merged()
    return layers


def reach(layers, metal):
    """The shapes of each layer connected to the Metal1 of one pin."""
    found = {name: db.Region() for name in CONDUCTORS}
    found["Metal1"] = layers["Metal1"].interacting(metal)
    areas = None
    while areas != [found[name].area() for name in CONDUCTORS]:
        areas = [found[name].area() for name in CONDUCTORS]
        for a, b in JOINS:
            found[b] = (found[b] + layers[b].interacting(found[a])).merged()
            found[a] = (found[a] + layers[a].interacting(found[b])).merged()
    return found


def antenna(layers, metal, dbu):
    """(gate area, diffusion area) in um² on the net of one pin's Metal1."""
    net = reach(layers, metal)
    gate = (net["GatPoly"] & layers["channel"]).area() * dbu * dbu
    diffusion = net["diffusion"].area() * dbu * dbu
    return gate, diffusion


def antenna_lines(cell_name, port, direction, gate, diffusion):
    """PIN statements of a signal pin's antenna areas, in the kit's order.

    An area that rounds to 0.0000 um² counts as none, so that no pin is
    written with a zero the router would take for a real figure.
    """
    gate, diffusion = round(gate, 4), round(diffusion, 4)
    if direction == "INPUT" and not gate:
        raise LefError(f"{cell_name}: input pin {port} reaches no gate through Cont and GatPoly")
    if direction == "OUTPUT" and not diffusion:
        raise LefError(f"{cell_name}: output pin {port} reaches no diffusion through Cont")
    if not (gate or diffusion):
        raise LefError(f"{cell_name}: pin {port} reaches neither a gate nor a diffusion")
    lines = []
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} LAYER Metal1 ;")
    if gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
    return lines


def abstract(gds, cell_name, cdl, site=tpl.SITE_NAME, role="core"):
    """The LEF MACRO text of one cell."""
    if role not in CLASSES:
        raise LefError(f"{cell_name}: unknown role {role!r}, not one of {', '.join(CLASSES)}")
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"the layout {gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell_name):
        raise LefError(f"{gds} has no cell {cell_name}")
    cell = layout.cell(cell_name)
    dbu = layout.dbu
    ports, directions = cdl_ports(cdl, cell_name)

    outline = _region(cell, "prBoundary")
    if outline.count() != 1 or not outline[0].is_box():
        raise LefError(f"{cell_name} needs exactly one prBoundary box")
    size = outline[0].bbox().to_dtype(dbu)
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"{cell_name}'s prBoundary must start at the origin, not {size.left}, {size.bottom}")

    metal = _region(cell, "Metal1")
    pin_shapes = _region(cell, "Metal1.pin")
    labels = _labels(cell, "Metal1.text")
    nets = {}
    for name, point in labels:
        touched = pin_shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        if touched.is_empty():
            continue
        if name not in ports:
            raise LefError(f"{cell_name}: pin label {name} is not a port of the schematic")
        nets[name] = nets.get(name, db.Region()) + metal.interacting(touched)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise LefError(f"{cell_name}: no Metal1 pin for {', '.join(missing)}")
    for a in ports:
        for b in ports:
            if a < b and not (nets[a] & nets[b]).is_empty():
                raise LefError(f"{cell_name}: pins {a} and {b} share Metal1")
    covered = db.Region()
    for region in nets.values():
        covered += region
    obstruction = metal - covered

    out = [f"MACRO {cell_name}", f"  CLASS {CLASSES[role]} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell_name} 0 0 ;", f"  SIZE {_um(size.width())} BY {_um(size.height())} ;",
           "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    layers = conductors(cell)
    for port in ports:
        out += [f"  PIN {port}", f"    DIRECTION {directions[port]} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        if port in SUPPLIES:
            out.append("    SHAPE ABUTMENT ;")
        else:
            out += antenna_lines(cell_name, port, directions[port], *antenna(layers, nets[port], dbu))
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {_rect(box)} ;" for box in rectangles(nets[port].merged(), dbu)]
        out += ["    END", f"  END {port}"]
    # Metal2 inside a cell is wiring of its own, never a pin
    upper = _region(cell, "Metal2")
    if not obstruction.is_empty() or not upper.is_empty():
        out.append("  OBS")
        for name, region in (("Metal1", obstruction), ("Metal2", upper)):
            if not region.is_empty():
                out.append(f"    LAYER {name} ;")
                out += [f"      RECT {_rect(box)} ;" for box in rectangles(region.merged(), dbu)]
        out.append("  END")
    out.append(f"END {cell_name}")
    return "\n".join(out) + "\n"


def size(path, cell_name, kind="MACRO"):
    """(width, height) in um that the MACRO (or SITE) of cell_name gives."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"the abstract {path} is missing")
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if words == [kind, cell_name]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                raise LefError(f"{path}: can't read {line.strip()!r}")
            try:
                return float(words[1]), float(words[3])
            except ValueError:
                raise LefError(f"{path}: can't read {line.strip()!r}") from None
        elif inside and words[:1] == ["END"] and words[1:2] == [cell_name]:
            break
    raise LefError(f"{path} gives no SIZE for {cell_name}")


def site_lef(template):
    return (f"SITE {tpl.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_um(template.site)} BY {_um(template.height)} ;\nEND {tpl.SITE_NAME}\n")


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _rect(box):
    return " ".join(_um(v) for v in (box.left, box.bottom, box.right, box.top))


def document(body, source):
    return f"# Generated by apsel.lef from {source}; edit the generator, not this file.\n\n{HEADER}\n{body}\nEND LIBRARY\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write LEF abstracts from the drawn layouts")
    parser.add_argument("--cell", help="cell name; with --gds, --cdl and -o")
    parser.add_argument("--gds")
    parser.add_argument("--cdl")
    parser.add_argument("--role", choices=CLASSES, default="core", help="logic cell, well tap or filler")
    parser.add_argument("--site", action="store_true", help="write the site LEF instead")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.site:
            text = document(site_lef(tpl.load()), "apsel.template")
        else:
            if not (args.cell and args.gds and args.cdl):
                parser.error("--cell, --gds and --cdl are needed")
            text = document(abstract(args.gds, args.cell, args.cdl, role=args.role), f"{args.gds} and {args.cdl}")
    except (LefError, tpl.TemplateError, OSError) as problem:
        print(f"apsel.lef: {problem}", file=sys.stderr)
        return 1
    out = Path(args.output)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
