# ----------------------------------------------------------------------------
# chain.py    Gate columns, diffusion chains and channel wiring
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from apsel.pcells import Box, contact_column
from apsel.template import down, up

# Narrow devices leave a channel of three Metal1 rows between the networks:
# nMOS sit on the bottom of their band and pMOS on the top of theirs.
N_MAX = 0.40
P_MAX = 0.60

CONTACTED = 0.30     # least Activ height that holds a contact
GRID = 0.005         # drawing grid
VIA = 0.19
VIA_PAD = (0.29, 0.21)      # Metal1 and Metal2 around a Via1, endcaps along x
TALL_PAD = (0.29, 0.32)     # Metal1 of a via on a lone gate contact, for M1.d
WIDE_PAD = (0.45, 0.21)


class ChainError(ValueError):
    """A column or diffusion list that can't be drawn."""


@dataclass(frozen=True)
class Gate:
    n: str = None        # gate net of the nMOS, or None
    p: str = None
    l: float = 0.13
    wn: float = N_MAX
    wp: float = P_MAX
    joined: bool = None  # poly through the channel; default when n == p
    lp: float = None     # pMOS length where it differs from the nMOS one

    def length(self, side):
        return self.lp if side == "p" and self.lp is not None else self.l

    @property
    def span(self):
        """Room the column takes along x: its longer gate."""
        return max(self.length("n") if self.n else 0.0, self.length("p") if self.p else 0.0, self.l)


@dataclass(frozen=True)
class End:
    """One side's diffusion next to a gate: a net, contacted or not."""
    net: str
    contacted: bool


def across(x, length):
    """Left and right edge of a gate of length centred near x, both on the grid.

    A length that is an odd number of grid steps can't be centred on a grid
    point, so such a gate sits half a step west of x.
    """
    left = round(math.floor(round((x - length / 2) / GRID, 6)) * GRID, 3)
    return left, round(left + length, 3)


def parse(text):
    """A slot of one network: '' | 'c:NET' | 'u:NET' | 'A|B' with A and B either of the first three."""
    text = text.strip()
    if "|" in text:
        left, _, right = text.partition("|")
        return ("break", _end(left), _end(right))
    end = _end(text)
    return ("none",) if end is None else ("run", end)


def _end(text):
    text = text.strip()
    if not text:
        return None
    kind, _, net = text.partition(":")
    if kind not in ("c", "u") or not net:
        raise ChainError(f"a diffusion is 'c:NET' or 'u:NET', not {text!r}")
    return End(net, kind == "c")


@dataclass(frozen=True)
class Slot:
    n: tuple
    p: tuple
    space: float = 0.0   # least length, um, for room in the channel


def slot(n="", p="", space=0.0):
    return Slot(parse(n), parse(p), space)


# ----------------------------------------------------------------------------
# Placement along x
# ----------------------------------------------------------------------------

class Chains:
    """Columns and the diffusion slots around them, placed from x = left."""

    def __init__(self, builder, slots, gates, left):
        if len(slots) != len(gates) + 1:
            raise ChainError(f"{len(gates)} columns need {len(gates) + 1} slots, not {len(slots)}")
        self.b = builder
        self.r = builder.rules
        self.t = builder.t
        self.slots = slots
        self.gates = gates
        self.n_y = self.t.n_band[0]
        self.p_y = self.t.p_band[1]
        self.rows = self._rows()
        self.contacts = {}
        self._check_widths()
        self.x_gate, self.x_slot, self.spans = self._place(left)

    def _rows(self):
        r = self.r
        t1 = up(self.n_y + N_MAX + r["Cnt_e"] + r["Cnt_a"] / 2)
        t3 = down(self.p_y - P_MAX - r["Cnt_e"] - r["Cnt_a"] / 2)
        return {"t1": t1, "t2": round((t1 + t3) / 2, 3), "t3": t3}

    def _check_widths(self):
        for k, g in enumerate(self.gates):
            if g.n and not (self.r["Act_a"] <= g.wn <= self.t.n_width):
                raise ChainError(f"column {k}: nMOS width {g.wn} is outside the band")
            if g.p and not (self.r["Act_a"] <= g.wp <= self.t.p_width):
                raise ChainError(f"column {k}: pMOS width {g.wp} is outside the band")

    def width(self, k, side):
        g = self.gates[k]
        return (g.wn if g.n else None) if side == "n" else (g.wp if g.p else None)

    def _height(self, end, left, right):
        """Activ height of a diffusion: its gates' widths, and a contact's."""
        widths = [w for w in (left, right) if w is not None]
        return max(widths + ([CONTACTED] if end.contacted else []))

    def _near(self, gate, height):
        """Room between a contact and its side of the diffusion.

        Beside a gate narrower than the diffusion, the wide part keeps Gat.d
        from the gate and the contact Cnt.c inside it.
        """
        r = self.r
        if gate is None:
            return r["Cnt_c"]
        if gate < height - 1e-9:
            return max(r["Cnt_f"], r["Gat_d"] + r["Cnt_c"])
        return r["Cnt_f"]

    def _end_length(self, end, gate):
        """Length of a run's end diffusion beyond its gate."""
        if end is None:
            return 0.0
        if not end.contacted:
            return self.r["Act_c"]
        height = self._height(end, gate, None)
        return self._near(gate, height) + self.r["Cnt_a"] + self._near(None, height)

    def _need(self, k, side):
        """Least length of slot k in one network."""
        r = self.r
        kind = getattr(self.slots[k], side)
        left = self.width(k - 1, side) if k > 0 else None
        right = self.width(k, side) if k < len(self.gates) else None
        if kind[0] == "none":
            return 0.0
        if kind[0] == "break":
            _, a, b = kind
            total = r["Act_b"] if a and b else 0.0
            return total + self._end_length(a, left) + self._end_length(b, right)
        end = kind[1]
        if left is None or right is None:
            return self._end_length(end, left if right is None else right)
        if not end.contacted:
            return r["Gat_b"]
        height = self._height(end, left, right)
        return self._near(left, height) + r["Cnt_a"] + self._near(right, height)

    def _place(self, left):
        x = left
        x_gate, x_slot, spans = [], [], []
        for k, s in enumerate(self.slots):
            length = max(self._need(k, "n"), self._need(k, "p"), s.space)
            if 0 < k < len(self.gates):
                length = max(length, self.r["Gat_b"])
            length = up(length) if length else 0.0
            spans.append((round(x, 3), round(x + length, 3)))
            x_slot.append(round(x + length / 2, 3))
            x = round(x + length, 3)
            if k < len(self.gates):
                x_gate.append(round(x + self.gates[k].span / 2, 3))
                x = round(x + self.gates[k].span, 3)
        return x_gate, x_slot, spans

    @property
    def right(self):
        return self.spans[-1][1]

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def _band(self, side, height):
        if side == "n":
            return self.n_y, round(self.n_y + height, 3)
        return round(self.p_y - height, 3), self.p_y

    def draw(self):
        for k in range(len(self.gates)):
            self._gate(k)
        for k in range(len(self.slots)):
            for side in ("n", "p"):
                self._slot(k, side)
        for k in range(len(self.gates)):
            for side in ("n", "p"):
                self._through(k, side)

    def _gate(self, k):
        g = self.gates[k]
        r = self.r
        x = self.x_gate[k]
        joined = g.joined if g.joined is not None else (g.n is not None and g.n == g.p)

        # Diffusion under the whole column, so a shorter gate has source and
        # drain reaching past its poly
        span = g.span / 2
        if g.n:
            bottom, top = self._band("n", g.wn)
            self.b.box("Activ", Box(round(x - span, 3), bottom, round(x + span, 3), top))
        if g.p:
            bottom, top = self._band("p", g.wp)
            self.b.box("Activ", Box(round(x - span, 3), bottom, round(x + span, 3), top))
        n_low = round(self.n_y - r["Gat_c"], 3)
        n_high = round(self.n_y + g.wn + r["Gat_c"], 3)
        p_low = round(self.p_y - g.wp - r["Gat_c"], 3)
        p_high = round(self.p_y + r["Gat_c"], 3)

        # A joined column of two lengths crosses the channel at the shorter
        if joined and g.n and g.p:
            left, right = across(x, min(g.length("n"), g.length("p")))
            self.b.box("GatPoly", Box(left, n_high, right, p_low))
        elif joined:
            left, right = across(x, g.length("n" if g.n else "p"))
            self.b.box("GatPoly", Box(left, n_low if g.n else p_low, right, p_high if g.p else n_high))
            return
        if g.n:
            left, right = across(x, g.length("n"))
            self.b.box("GatPoly", Box(left, n_low, right, n_high))
        if g.p:
            left, right = across(x, g.length("p"))
            self.b.box("GatPoly", Box(left, p_low, right, p_high))

    def _ends(self, k, side):
        """(east end of slot k, west end of slot k + 1) on one side, each an End or None."""
        left, right = getattr(self.slots[k], side), getattr(self.slots[k + 1], side)
        east = left[1] if left[0] == "run" else (left[2] if left[0] == "break" else None)
        west = right[1] if right[0] == "run" else (right[1] if right[0] == "break" else None)
        return east, west

    def _through(self, k, side):
        """Diffusion carried past a column with no gate on this side.

        Two pieces of one net on either side of such a column are joined
        into one diffusion, because the column alone keeps them closer
        than Act.b. Pieces of two nets there can't be drawn.
        """
        g = self.gates[k]
        if (g.n if side == "n" else g.p) is not None:
            return
        east, west = self._ends(k, side)
        if east is None or west is None:
            return
        if east.net != west.net:
            raise ChainError(f"column {k}: {east.net} and {west.net} meet across its empty {side} side")
        if not (east.contacted or west.contacted):
            raise ChainError(f"column {k}: {east.net} carried past its empty {side} side has no contact")
        height = min(self._height(east, self.width(k - 1, side) if k > 0 else None, None),
                     self._height(west, None, self.width(k + 1, side) if k + 1 < len(self.gates) else None))
        bottom, top = self._band(side, height)
        self.b.box("Activ", Box(self.spans[k][1], bottom, self.spans[k + 1][0], top))

    def _slot(self, k, side):
        kind = getattr(self.slots[k], side)
        if kind[0] == "none":
            return
        x0, x1 = self.spans[k]
        left = self.width(k - 1, side) if k > 0 else None
        right = self.width(k, side) if k < len(self.gates) else None
        if kind[0] == "break":
            _, a, b = kind
            if a:
                self._piece(a, x0, round(x0 + self._end_length(a, left), 3), left, None, side)
            if b:
                self._piece(b, round(x1 - self._end_length(b, right), 3), x1, None, right, side)
            return
        self._piece(kind[1], x0, x1, left, right, side)

    def _piece(self, end, x0, x1, left, right, side):
        """Activ of one diffusion from x0 to x1, stepped beside narrower gates."""
        r = self.r
        height = self._height(end, left, right)
        step = r["Gat_d"]
        inner0 = round(x0 + step, 3) if left is not None and left < height - 1e-9 else x0
        inner1 = round(x1 - step, 3) if right is not None and right < height - 1e-9 else x1
        if inner0 > x0:
            self.b.box("Activ", Box(x0, *self._band(side, left)[:1], inner0, self._band(side, left)[1]))
        if inner1 < x1:
            self.b.box("Activ", Box(inner1, *self._band(side, right)[:1], x1, self._band(side, right)[1]))
        bottom, top = self._band(side, height)
        self.b.box("Activ", Box(inner0, bottom, inner1, top))
        if not end.contacted:
            return
        lowest = x0 + self._near(left, height) + r["Cnt_a"] / 2
        highest = x1 - self._near(right, height) - r["Cnt_a"] / 2
        if lowest > highest + 1e-9:
            raise ChainError(f"no room for a contact of {end.net} between {x0} and {x1}")
        cx = round((lowest + highest) / 2, 3)
        half = r["Cnt_a"] / 2
        column = contact_column(r, bottom, top, round(cx - half, 3))
        for box in column:
            self.b.box("Cont", box)
        cap = r["M1_c1"]
        strap = Box(round(column[0].left - cap, 3), round(column[0].bottom - cap, 3),
                    round(column[0].right + cap, 3), round(column[-1].top + cap, 3))
        self.b.box("Metal1", strap)
        rail = {"n": "VSS", "p": "VDD"}[side]
        if end.net == rail:
            if side == "n":
                self.b.box("Metal1", Box(strap.left, 0, strap.right, strap.top))
            else:
                self.b.box("Metal1", Box(strap.left, strap.bottom, strap.right, self.t.height))
        self.contacts.setdefault(end.net, []).append((side, cx, strap))

    # ------------------------------------------------------------------------
    # Anchors
    # ------------------------------------------------------------------------

    def strap(self, net, side, index=0):
        """Metal1 strap over the contacts of net on one side, left to right."""
        found = sorted((s for (sd, _, s) in self.contacts.get(net, []) if sd == side), key=lambda s: s.left)
        if index >= len(found):
            raise ChainError(f"no contacted {side} diffusion of {net} (number {index})")
        return found[index]

    def row(self, name):
        return self.rows[name]


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def wire(builder, points, layer="Metal1", width=0.16):
    """A rectilinear path of the given width, its ends extended by half of it."""
    half = width / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ChainError(f"wire segment {x0},{y0} to {x1},{y1} is not straight")
        builder.box(layer, Box(round(min(x0, x1) - half, 3), round(min(y0, y1) - half, 3),
                               round(max(x0, x1) + half, 3), round(max(y0, y1) + half, 3)))


def pad(builder, chains, column, row, dx=0.0, side=None):
    """Poly contact on a column at a channel row; the column's poly reaches it.

    Its Metal1 caps the contact at the sides only, so the pad keeps M1.b to
    the straps of the networks above and below.
    """
    r = builder.rules
    g = chains.gates[column]
    x = round(chains.x_gate[column] + dx, 3)
    y = chains.rows[row] if isinstance(row, str) else row
    half_contact = r["Cnt_a"] / 2
    reach = round(half_contact + r["Cnt_d"], 3)
    cap = round(half_contact + r["M1_c1"], 3)
    builder.box("Cont", Box(round(x - half_contact, 3), round(y - half_contact, 3), round(x + half_contact, 3), round(y + half_contact, 3)))
    builder.box("GatPoly", Box(round(x - reach, 3), round(y - reach, 3), round(x + reach, 3), round(y + reach, 3)))
    builder.box("Metal1", Box(round(x - cap, 3), round(y - half_contact, 3), round(x + cap, 3), round(y + half_contact, 3)))
    gx = chains.x_gate[column]
    if side in (None, "n") and g.n:
        low = round(chains.n_y + g.wn, 3)
        left, right = across(gx, g.length("n"))
        builder.box("GatPoly", Box(left, low, right, round(y + reach, 3)))
    if side in (None, "p") and g.p:
        high = round(chains.p_y - g.wp, 3)
        left, right = across(gx, g.length("p"))
        builder.box("GatPoly", Box(left, round(y - reach, 3), right, high))
    if dx:
        left, right = across(gx, min(g.length(s) for s in ("n", "p") if getattr(g, s)))
        width = round(right - left, 3)
        builder.box("GatPoly", Box(round(min(left, x - width / 2), 3), round(y - reach, 3),
                                   round(max(right, x + width / 2), 3), round(y + reach, 3)))
    return x, y


def via(builder, x, y, metal1=VIA_PAD):
    """Via1 with Metal1 and Metal2 pads, endcaps along x.

    A pad that meets Metal1 nowhere else is given a larger metal1 size for M1.d.
    """
    half = VIA / 2
    builder.box("Via1", Box(round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3)))
    for layer, (w, h) in (("Metal1", metal1), ("Metal2", VIA_PAD)):
        builder.box(layer, Box(round(x - w / 2, 3), round(y - h / 2, 3), round(x + w / 2, 3), round(y + h / 2, 3)))


def pin_on_track(b, net, x, y, grow):
    """A pin over the pad at (x, y), stretched to M1.d towards grow.

    The pad sits on a Metal2 track. The pin reaches the nearest Metal1 track
    and grows up, down, left or right into free room.
    """
    t, r = b.t, b.rules
    m1 = min(t.m1_tracks(), key=lambda v: abs(v - y))
    half_x = r["Cnt_a"] / 2 + r["M1_c1"]
    half_y = r["Cnt_a"] / 2
    left, right = x - half_x, x + half_x
    bottom, top = min(y - half_y, m1 - 0.01), max(y + half_y, m1 + 0.01)
    if grow in ("up", "down"):
        need = up(r["M1_d"] / (right - left)) + 0.01
        if grow == "up":
            top = max(top, bottom + need)
        else:
            bottom = min(bottom, top - need)
    else:
        need = up(r["M1_d"] / (top - bottom)) + 0.01
        if grow == "right":
            right = max(right, left + need)
        else:
            left = min(left, right - need)
    b.pin(net, Box(round(left, 3), round(bottom, 3), round(right, 3), round(top, 3)))
