# ----------------------------------------------------------------------------
# aplv_inv_s1.py    Stacked inverter layout generator
# ----------------------------------------------------------------------------

import sys

from apsel.cell import CellBuilder, main
from apsel.pcells import Box, stack
from apsel.sizes import SIZES
from apsel.template import M1_PITCH, down, up

NAME = "aplv_inv_s1"
SITES = 3


def build(template=None):
    b = CellBuilder(NAME, SITES, template)
    t, r = b.t, b.rules
    size = SIZES[NAME]
    n1, n2, p1, p2 = size["MN1"], size["MN2"], size["MP1"], size["MP2"]
    if (n1.l, n2.l) != (p1.l, p2.l):
        raise ValueError(f"{NAME}: the gates of both stacks must line up, so their lengths must match")

    # Stacks: rail side on the left, output on the right
    nstack = stack(r, n1.w, [n1.l, n2.l], [True, False, True])
    pstack = stack(r, p1.w, [p1.l, p2.l], [True, False, True])
    x = down((b.width - nstack.activ.right) / 2)
    ny = t.n_band[0]
    py = round(t.p_band[1] - p1.w, 4)
    lengths = f"{n1.l},{n2.l}"
    b.frame()
    b.place("MosStack", x, ny, kind="n", w=n1.w, lengths=lengths, contacted="101")
    b.place("MosStack", x, py, kind="p", w=p1.w, lengths=lengths, contacted="101")
    ngates = [g.moved(x, ny) for g in nstack.gates]
    pgates = [g.moved(x, py) for g in pstack.gates]

    # Gates joined across the gap, one contact on the track nearest its middle
    for low, high in zip(ngates, pgates):
        b.box("GatPoly", Box(low.left, low.top, low.right, high.bottom))
    middle = (t.n_band[1] + t.p_band[0]) / 2
    track = round(round(middle / M1_PITCH) * M1_PITCH, 4)
    cx = round((ngates[0].right + ngates[1].left) / 2, 4)
    b.place("PolyContact", cx, track)

    # Input pin through the contact, tall enough for M1.d. The output strap
    # leaves no room for a Via1 pad beside the contact, so an arm on the
    # contact's track reaches the first Metal2 track, between the rail straps.
    half = up(r["M1_d"] / r["Cnt_a"] / 2)
    b.pin("A", Box(round(cx - r["Cnt_a"] / 2, 4), round(track - half, 4), round(cx + r["Cnt_a"] / 2, 4), round(track + half, 4)))
    arm = round(t.m2_track(0) - r["M1_a"] / 2, 4)
    b.pin("A", Box(arm, round(track - r["M1_a"] / 2, 4), round(cx + r["Cnt_a"] / 2, 4), round(track + r["M1_a"] / 2, 4)))

    # Sources to the rails
    vss = nstack.straps[0].moved(x, ny)
    vdd = pstack.straps[0].moved(x, py)
    b.box("Metal1", Box(vss.left, 0, vss.right, vss.top))
    b.box("Metal1", Box(vdd.left, vdd.bottom, vdd.right, t.height))

    # Output strap from drain to drain
    low = nstack.straps[-1].moved(x, ny)
    high = pstack.straps[-1].moved(x, py)
    b.pin("Y", Box(low.left, low.bottom, low.right, high.top))

    b.rail_pins()
    return b


if __name__ == "__main__":
    sys.exit(main(build, NAME))
