# ----------------------------------------------------------------------------
# pcells.py    Apsel PCell library: stacks, contacts, frame, ties, pins
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from apsel import template as tpl
from apsel.layers import index

LIBRARY = "apsel"
_registered = {}


# ----------------------------------------------------------------------------
# Geometry, in um
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def cx(self):
        return round((self.left + self.right) / 2, 4)

    @property
    def cy(self):
        return round((self.bottom + self.top) / 2, 4)

    def moved(self, dx, dy):
        return Box(round(self.left + dx, 4), round(self.bottom + dy, 4), round(self.right + dx, 4), round(self.top + dy, 4))

    def dbox(self):
        return db.DBox(self.left, self.bottom, self.right, self.top)


def contact_column(rules, bottom, top, left):
    """Contacts of one column between bottom and top, spread evenly on the grid."""
    size, space, margin, grid = rules["Cnt_a"], rules["Cnt_b"], rules["Cnt_c"], rules["grid"]
    span = top - bottom - 2 * margin
    count = int((span + space) / (size + space) + 1e-6)
    if count < 1:
        raise ValueError(f"no contact fits between {bottom} and {top}")
    pitch = _floor(span - size, grid) / (count - 1) if count > 1 else 0.0
    pitch = _floor(pitch, grid)
    used = size + (count - 1) * pitch
    first = _floor(bottom + margin + (span - used) / 2, grid)
    boxes = []
    for k in range(count):
        y = round(first + k * pitch, 4)
        boxes.append(Box(round(left, 4), y, round(left + size, 4), round(y + size, 4)))
    return boxes


def contact_row(rules, left, right, bottom):
    """Contacts of one row between left and right, spread evenly."""
    turned = contact_column(rules, left, right, bottom)
    return [Box(b.bottom, b.left, b.top, b.right) for b in turned]


def _floor(value, grid):
    return round(int(value / grid + 1e-6) * grid, 4)


@dataclass(frozen=True)
class Stack:
    activ: Box
    gates: tuple          # Box of each gate, poly end caps included
    diffusions: tuple     # (left, right) of each diffusion
    contacts: tuple       # per diffusion: list of contact boxes, or ()
    straps: tuple         # per diffusion: Metal1 strip over its contacts, or None


def stack(rules, w, lengths, contacted):
    """A row of gates on one diffusion, Activ's lower left corner at the origin.

    contacted holds one flag per diffusion (gates + 1). An uncontacted
    diffusion between two gates is as short as GatPoly spacing allows.
    """
    if len(contacted) != len(lengths) + 1:
        raise ValueError(f"{len(lengths)} gates need {len(lengths) + 1} diffusion flags, not {len(contacted)}")
    r = rules
    x, diffusions, gates, contacts, straps = 0.0, [], [], [], []
    last = len(lengths)
    for at, flag in enumerate(contacted):
        left_margin = r["Cnt_c"] if at == 0 else r["Cnt_f"]
        right_margin = r["Cnt_c"] if at == last else r["Cnt_f"]
        if flag:
            length = left_margin + r["Cnt_a"] + right_margin
            column = contact_column(r, 0.0, w, x + left_margin)
            contacts.append(tuple(column))
            cap = r["M1_c1"]
            straps.append(Box(round(column[0].left - cap, 4), round(column[0].bottom - cap, 4),
                              round(column[0].right + cap, 4), round(column[-1].top + cap, 4)))
        else:
            length = r["Act_c"] if at in (0, last) else r["Gat_b"]
            contacts.append(())
            straps.append(None)
        diffusions.append((round(x, 4), round(x + length, 4)))
        x += length
        if at < last:
            gates.append(Box(round(x, 4), round(-r["Gat_c"], 4), round(x + lengths[at], 4), round(w + r["Gat_c"], 4)))
            x += lengths[at]
    return Stack(Box(0.0, 0.0, round(x, 4), w), tuple(gates), tuple(diffusions), tuple(contacts), tuple(straps))


def poly_contact(rules):
    """Contact on a GatPoly pad, centred on the origin: (contact, pad, Metal1).

    Metal1 is flush with the contact's sides and caps it above and below, so
    a vertical pin can run through it between two straps.
    """
    half = rules["Cnt_a"] / 2
    pad = round(half + rules["Cnt_d"], 4)
    cap = round(half + rules["M1_c1"], 4)
    return Box(-half, -half, half, half), Box(-pad, -pad, pad, pad), Box(-half, -cap, half, cap)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def draw(cell, layer, box):
    cell.shapes(index(cell.layout(), layer)).insert(box.dbox() if isinstance(box, Box) else box)


def text(cell, layer, name, x, y):
    cell.shapes(index(cell.layout(), layer)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


# ----------------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------------

class MosStack(db.PCellDeclarationHelper):
    """Series gates on one diffusion, contacts only where a net leaves."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "Width (um)", default=0.5)
        self.param("lengths", self.TypeString, "Gate lengths (um), comma separated", default="0.13")
        self.param("contacted", self.TypeString, "Contacted diffusions, 1 or 0 each", default="11")

    def display_text_impl(self):
        return f"MosStack {self.kind} w={self.w} l={self.lengths}"

    def produce_impl(self):
        rules = _template().rules
        geometry = stack(rules, self.w, parse_lengths(self.lengths), parse_flags(self.contacted))
        draw(self.cell, "Activ", geometry.activ)
        for gate in geometry.gates:
            draw(self.cell, "GatPoly", gate)
        for column in geometry.contacts:
            for box in column:
                draw(self.cell, "Cont", box)
        for strap in geometry.straps:
            if strap:
                draw(self.cell, "Metal1", strap)


class PolyContact(db.PCellDeclarationHelper):
    """A gate contact centred on the origin."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return "PolyContact"

    def produce_impl(self):
        contact, pad, metal = poly_contact(_template().rules)
        draw(self.cell, "Cont", contact)
        draw(self.cell, "GatPoly", pad)
        draw(self.cell, "Metal1", metal)


class Frame(db.PCellDeclarationHelper):
    """Outline, rails, NWell and pSD bands of a cell some sites wide."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in sites", default=1)
        self.param("psd_cut", self.TypeString, "Box cut from the pSD band: left,bottom,right,top", default="")

    def display_text_impl(self):
        return f"Frame {self.sites}"

    def produce_impl(self):
        t = _template()
        width = round(self.sites * t.site, 4)
        half = t.rail_width / 2
        draw(self.cell, "prBoundary", Box(0, 0, width, t.height))
        draw(self.cell, "Metal1", Box(0, -half, width, half))
        draw(self.cell, "Metal1", Box(0, round(t.height - half, 4), width, round(t.height + half, 4)))
        draw(self.cell, "NWell", Box(0, t.nwell_y, width, t.nwell_top))
        band = db.DBox(0, t.psd_y, width, t.psd_top)
        implant = db.Region(band.to_itype(self.layout.dbu))
        if self.psd_cut:
            left, bottom, right, top = (float(v) for v in self.psd_cut.split(","))
            implant -= db.Region(db.DBox(left, bottom, right, top).to_itype(self.layout.dbu))
        self.cell.shapes(index(self.layout, "pSD")).insert(implant)


class TapTies(db.PCellDeclarationHelper):
    """Well tie under VDD and substrate tie under VSS, with their contacts."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return "TapTies"

    def produce_impl(self):
        for layer, box in tap_ties(_template()):
            draw(self.cell, layer, box)


class Pin(db.PCellDeclarationHelper):
    """A Metal1 pin with its label."""

    def __init__(self):
        super().__init__()
        self.param("net", self.TypeString, "Net", default="A")
        self.param("box", self.TypeString, "left,bottom,right,top (um)", default="0,0,0.2,0.5")

    def display_text_impl(self):
        return f"Pin {self.net}"

    def produce_impl(self):
        box = Box(*(float(v) for v in self.box.split(",")))
        draw(self.cell, "Metal1", box)
        draw(self.cell, "Metal1.pin", box)
        text(self.cell, "Metal1.text", self.net, box.cx, box.cy)


def tap_ties(t):
    """Shapes of the tap's two ties, in the tap's own coordinates."""
    r = t.rules
    width = t.tap_width
    shapes = []

    # Substrate tie under VSS
    inset = t.sub_tie_inset
    implant = Box(inset, t.sub_tie_psd[0], round(width - inset, 4), t.sub_tie_psd[1])
    left = round((width - t.sub_tie_width) / 2, 4)
    activ = Box(left, t.sub_tie[0], round(left + t.sub_tie_width, 4), t.sub_tie[1])
    shapes += [("pSD", implant), ("Activ", activ)]
    row = contact_row(r, activ.left, activ.right, round(activ.bottom + r["Cnt_c"], 4))
    shapes += [("Cont", box) for box in row]
    cap = r["M1_c1"]
    shapes.append(("Metal1", Box(round(row[0].left - cap, 4), 0, round(row[-1].right + cap, 4), round(row[0].top + cap, 4))))

    # Well tie under VDD
    left = round((width - t.well_tie_width) / 2, 4)
    activ = Box(left, t.well_tie[0], round(left + t.well_tie_width, 4), t.well_tie[1])
    shapes.append(("Activ", activ))
    row = contact_row(r, activ.left, activ.right, round(activ.bottom + r["Cnt_c"], 4))
    shapes += [("Cont", box) for box in row]
    shapes.append(("Metal1", Box(round(row[0].left - cap, 4), round(row[0].bottom - cap, 4), round(row[-1].right + cap, 4), t.height)))
    return shapes


def well_tie_cut(t):
    """The pSD band keeps pSD.d1 clear of the well tie and runs on above it."""
    left = round((t.tap_width - t.well_tie_width) / 2 - t.tie_psd_gap, 4)
    return Box(left, round(t.well_tie[0] - t.tie_psd_gap, 4), round(left + t.well_tie_width + 2 * t.tie_psd_gap, 4),
               round(t.well_tie[1] + t.tie_psd_gap, 4))


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def parse_lengths(value):
    try:
        lengths = [float(v) for v in str(value).split(",") if v.strip()]
    except ValueError:
        raise ValueError(f"gate lengths must be numbers: {value!r}") from None
    if not lengths or any(v <= 0 for v in lengths):
        raise ValueError(f"gate lengths must be positive: {value!r}")
    return lengths


def parse_flags(value):
    if not value or set(value) - {"0", "1"}:
        raise ValueError(f"contacted diffusions must be a string of 0 and 1: {value!r}")
    return [v == "1" for v in value]


def _template():
    if "template" not in _registered:
        _registered["template"] = tpl.load()
    return _registered["template"]


def register(template=None):
    """Register the library once per process and return it."""
    if template is not None:
        _registered["template"] = template
    if "library" in _registered:
        return _registered["library"]
    library = db.Library()
    library.description = "Apsel PCells"
    layout = library.layout()
    for name, declaration in (("MosStack", MosStack), ("PolyContact", PolyContact), ("Frame", Frame),
                              ("TapTies", TapTies), ("Pin", Pin)):
        layout.register_pcell(name, declaration())
    library.register(LIBRARY)
    _registered["library"] = library
    return library
