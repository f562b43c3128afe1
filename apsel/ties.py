# ----------------------------------------------------------------------------
# ties.py    Latch-up tie distances as the kit's deck measures them
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from apsel.layers import LAYERS

GRID_UM = 0.005
START_UM = 20.0

# KLayout sizing modes, as the DRC language numbers them
OCTAGON_LIMIT = 1
ACUTE_LIMIT = 3

# Steps of the deck's sizing loops. The deck rounds its count of LU.a steps
# and takes LU.b steps until it reaches the value, so at a value off its step
# it sizes up to half a step (LU.a) or a whole step (LU.b) further. Here the
# last step is the remainder, so that the figure falls on the 5 nm grid. At
# the rule value of 20 um the two size alike.
LU_A_STEP_UM = 0.1
LU_B_STEP_UM = 0.5

# Deck layers that apsel.layers does not name
DECK_LAYERS = {
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "SalBlock":    (28, 0),
    "PWell.block": (46, 21),
    "DigiSub":     (60, 0),
}

# LU.a leaves out devices that the deck finds from these layers (diodes,
# ESD clamps, varicaps, bipolars). No such device is modelled here, so a
# layout with shapes on them is refused rather than measured without them.
EXEMPTION_LAYERS = {
    "TRANS":       (26, 0),
    "nBuLay":      (32, 0),
    "TEXT":        (63, 0),
    "Recog.esd":   (99, 30),
    "Recog.diode": (99, 31),
}


class TieError(Exception):
    """The layout can't be measured."""


@dataclass
class Measure:
    rule: str
    distance_um: float
    far: list
    ties: int
    diffusions: int


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def load(path, top=None):
    """(layout, top cell) of a GDS or OASIS file."""
    path = Path(path)
    if not path.is_file():
        raise TieError(f"the layout {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise TieError(f"can't read the layout {path}: {problem}") from None
    if top:
        if not layout.has_cell(top):
            raise TieError(f"{path} has no cell {top}")
        cell = layout.cell(top)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(c.name for c in tops) or "none"
            raise TieError(f"{path} has {len(tops)} top cells ({names}); name one")
        cell = tops[0]
    grid = GRID_UM / layout.dbu
    if abs(grid - round(grid)) > 1e-6:
        raise TieError(f"{path}: a database unit of {layout.dbu} um does not divide the {GRID_UM} um grid")
    return layout, cell


def _region(layout, cell, spec):
    found = layout.find_layer(*spec)
    if found is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(found))


def _refuse_exemptions(layout, cell):
    for name, spec in EXEMPTION_LAYERS.items():
        found = layout.find_layer(*spec)
        if found is not None and not cell.begin_shapes_rec(found).at_end():
            raise TieError(f"the layout has shapes on {name} ({spec[0]}/{spec[1]}), from which the deck "
                           f"exempts devices from LU.a; this measurement models no exemption")


# ----------------------------------------------------------------------------
# Derived layers
# ----------------------------------------------------------------------------

@dataclass
class Derived:
    ptap: db.Region
    nact_fet: db.Region
    all_ntie: db.Region
    pact_nwell: db.Region
    nwell: db.Region
    chip: db.Box


def derive(layout, cell):
    """The tie and diffusion layers of LU.a and LU.b, derived as the deck does."""
    _refuse_exemptions(layout, cell)
    own = {name: _region(layout, cell, LAYERS[name]) for name in ("Activ", "Cont", "pSD", "NWell")}
    deck = {name: _region(layout, cell, spec) for name, spec in DECK_LAYERS.items()}
    activ, cont, psd, nwell = own["Activ"], own["Cont"], own["pSD"], own["NWell"]
    nsd, nsd_block, salblock = deck["nSD"], deck["nSD.block"], deck["SalBlock"]
    pwell_block, digisub = deck["PWell.block"], deck["DigiSub"]
    nanometre = round(0.001 / layout.dbu)

    # Main rules, LU.b
    chip = db.Region(cell.bbox())
    digisub_gap = digisub - digisub.sized(-nanometre)
    pwell = chip - pwell_block - nwell - digisub_gap
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    ptap = pactiv & pwell
    nact_fet = nactiv & pwell

    # Extra rules, LU.a
    implant = nsd_block + psd
    nsd_drv = nsd + (activ - implant)
    nact = activ & nsd_drv
    pact = activ - nact
    pact_nwell = pact & (nwell + pwell_block)
    ntaparea = (nact - salblock) & nwell
    ntap = ntaparea.covering((cont & ntaparea).inside(ntaparea))
    unimplanted = implant.extents().merged().sized(nanometre, ACUTE_LIMIT) - implant
    n_tie = (nwell & (activ & unimplanted)) - salblock
    hard_n_tie = n_tie.covering(cont.inside(n_tie))
    all_ntie = ntap + (n_tie - hard_n_tie)

    return Derived(ptap.merged(), nact_fet.merged(), all_ntie.merged(), pact_nwell.merged(), nwell.merged(),
                   cell.bbox())


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

class Grower:
    """A tie layer sized in the deck's steps, each whole step kept for reuse."""

    def __init__(self, seed, step, mode, inside=None):
        self.step, self.mode, self.inside = step, mode, inside
        self.grown = [seed]

    def _size(self, region, distance):
        sized = region.sized(distance, self.mode)
        return sized & self.inside if self.inside is not None else sized

    def at(self, distance):
        whole, rest = divmod(distance, self.step)
        while len(self.grown) <= whole:
            self.grown.append(self._size(self.grown[-1], self.step))
        region = self.grown[whole]
        return self._size(region, rest) if rest else region

    def saturated(self, distance):
        """True when one more step inside the bounding layer adds nothing."""
        whole = distance // self.step + 1
        self.at(whole * self.step)
        return self.inside is not None and (self.grown[whole] ^ self.grown[whole - 1]).is_empty()


def lu_a_uncovered(derived, grower, distance):
    """Every part of P+ Activ in NWell outside the ties enlarged inside NWell."""
    return derived.pact_nwell - grower.at(distance)


def lu_b_uncovered(derived, grower, distance):
    """Whole N+ Activ polygons in PWell that the sized ptap neither overlaps nor touches."""
    return derived.nact_fet.not_interacting(grower.at(distance))


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def least_distance(uncovered, grid, start, ceiling, saturated=None):
    """(least distance on the grid that leaves nothing, what is left just below it), in dbu."""
    if uncovered(0).is_empty():
        return 0, db.Region()
    low, high = 0, max(grid, start // grid * grid)
    while True:
        left = uncovered(high)
        if left.is_empty():
            break
        if (saturated is not None and saturated(high)) or (ceiling is not None and high > ceiling):
            return None, left
        low, high = high, 2 * high
    while high - low > grid:
        middle = low + (high - low) // (2 * grid) * grid
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(low)


def measure(layout, cell, rule, derived=None):
    derived = derived or derive(layout, cell)
    dbu = layout.dbu
    grid = round(GRID_UM / dbu)
    start = round(START_UM / dbu)
    if rule == "LU.a":
        ties, diffusions = derived.all_ntie, derived.pact_nwell
        if ties.is_empty():
            raise TieError("LU.a: the layout has no nSD-NWell tie")
        if diffusions.is_empty():
            raise TieError("LU.a: the layout has no P+ Activ inside NWell")
        grower = Grower(ties, round(LU_A_STEP_UM / dbu), ACUTE_LIMIT, derived.nwell)
        distance, left = least_distance(lambda d: lu_a_uncovered(derived, grower, d), grid, start,
                                        None, grower.saturated)
        if distance is None:
            raise TieError(f"LU.a: P+ Activ at {_boxes(left, dbu)} has no nSD-NWell tie inside its own NWell")
    elif rule == "LU.b":
        ties, diffusions = derived.ptap, derived.nact_fet
        if ties.is_empty():
            raise TieError("LU.b: the layout has no pSD-PWell tie")
        if diffusions.is_empty():
            raise TieError("LU.b: the layout has no N+ Activ inside PWell")
        grower = Grower(ties, round(LU_B_STEP_UM / dbu), OCTAGON_LIMIT)
        ceiling = derived.chip.width() + derived.chip.height()
        distance, left = least_distance(lambda d: lu_b_uncovered(derived, grower, d), grid, start, ceiling)
        if distance is None:
            raise TieError(f"LU.b: N+ Activ at {_boxes(left, dbu)} is never reached")
    else:
        raise TieError(f"unknown rule {rule!r}, not LU.a or LU.b")
    far = [p.bbox().to_dtype(dbu) for p in left.each()]
    return Measure(rule, round(distance * dbu, 6), sorted(far, key=lambda b: (b.left, b.bottom)),
                   ties.count(), diffusions.count())


def _boxes(region, dbu):
    return _listed([p.bbox().to_dtype(dbu) for p in region.each()])


def _listed(boxes, most=4):
    more = f" and {len(boxes) - most} more" if len(boxes) > most else ""
    return " ".join(str(box) for box in boxes[:most]) + more


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def lines(measures):
    out = []
    for m in measures:
        key = "ties." + m.rule.lower().replace(".", "_")
        out += [f"{key}_um = {m.distance_um:.3f}", f"{key}_far = {_listed(m.far) or 'none'}",
                f"{key}_ties = {m.ties}", f"{key}_diffusions = {m.diffusions}"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up tie distances of a merged layout, LU.a and LU.b")
    parser.add_argument("--gds", required=True, help="merged layout, GDS or OASIS")
    parser.add_argument("--top", help="top cell; by default the layout's single top cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        derived = derive(layout, cell)
        measures = [measure(layout, cell, rule, derived) for rule in ("LU.a", "LU.b")]
    except TieError as problem:
        print(f"apsel.ties: {problem}", file=sys.stderr)
        return 1
    print(f"ties.top = {cell.name}")
    for line in lines(measures):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
