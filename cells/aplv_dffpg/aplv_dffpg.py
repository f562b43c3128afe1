# ----------------------------------------------------------------------------
# aplv_dffpg.py    Pass-transistor guard-gate flip-flop layout generator
# ----------------------------------------------------------------------------

import math
import sys

from apsel.cell import CellBuilder, main
from apsel.chain import TALL_PAD, WIDE_PAD, Chains, Gate, across, pad, pin_on_track, slot, via, wire
from apsel.pcells import Box
from apsel.sizes import SIZES

NAME = "aplv_dffpg"
SITES = 47

# The three channel rows can't carry both clocks and the long nets past the
# drain straps, so those ride on Metal2: the clocks over rows t2 and t3 in
# the east, gd, c1 and m1 over rows t2, t3 and t1 in the west, and m1, c1,
# pf1 and s2 over the pMOS strap level. The LEF covers it with OBS.
M2 = 0.20

# Slot lengths that keep pads, vias and straps apart
CLEAR = 0.80     # strap beside a pad or a via
GAP = 1.50       # no devices: a net changes level here
MIDDLE = 0.35    # two pads of different nets on neighbouring gates
PADS = 0.50      # as MIDDLE, with the west pad moved east of a strap
DIRECT = 0.17    # C-element direct input pads, either side of the c1 strap
FORWARD = -0.25  # forward inverter pad, west of the m2 strap
RECOVERY = 0.15  # recovery nMOS pad, east of a VDD strap
SECOND = 0.30    # second feedback pad and its via, east of an s1 strap
SPLIT = -0.05    # split clock column: ckn pad below t2, for Gat.b to the ckp pad


def build(template=None):
    b = CellBuilder(NAME, SITES, template)
    size = SIZES[NAME]

    # The pins east of the pass pair were placed for a 0.13 um pair, so the
    # columns there move by whole sites, or D and Q lose their Metal2 tracks
    grown = max(size["MN7"].l, size["MP7"].l) - 0.13
    realign = round(-grown % b.t.site, 3)

    # So do they past the second C-element, whose c1 slot takes up the rest
    # of a whole site
    strap = round(b.rules["Cnt_a"] + 2 * b.rules["Cnt_f"], 3)
    inserted = size["MN9B"].l + size["MN8B"].l + PADS + strap
    shared = round(strap + -inserted % b.t.site, 3)

    def gate(n, p, net):
        dn, dp = size[n], size[p]
        return Gate(net, net, dn.l, dn.w, dp.w, lp=dp.l)

    def split(n, p):
        """A column of two gates: ckn on the nMOS, ckp on the pMOS."""
        dn, dp = size[n], size[p]
        return Gate("ckn", "ckp", dn.l, dn.w, dp.w, lp=dp.l)

    def half(name, side, net):
        """A column with a device in one network only."""
        device = size[name]
        if side == "n":
            return Gate(net, None, device.l, wn=device.w)
        return Gate(None, net, device.l, wp=device.w)

    # Columns west to east: guard-gate filter and both C-elements, recovery and
    # input tristates interleaved, clock inverters, transfer and feedback,
    # second feedback stack, both RSR inverters, output inverter
    gates = [
        gate("MN7", "MP7", "c1"),      # 0  pass pair
        gate("MN6", "MP6", "m2"),      # 1  delay inverter
        gate("MN5", "MP5", "m1"),      # 2  forward inverter
        gate("MN9B", "MP9B", "gd"),    # 3  second C-element, delayed input
        gate("MN8B", "MP8B", "m1"),    # 4  second C-element, direct input
        gate("MN8", "MP8", "m1"),      # 5  C-element, direct input
        gate("MN9", "MP9", "gd"),      # 6  C-element, delayed input
        half("MP11", "p", "c1"),       # 7  recovery pMOS data
        gate("MN3", "MP10", "ckn"),    # 8  input-stage nMOS clock, recovery pMOS clock
        gate("MN4", "MP4", "D"),       # 9  input
        gate("MN10", "MP3", "ckp"),    # 10 recovery nMOS clock, input-stage pMOS clock
        half("MN11", "n", "c1"),       # 11 recovery nMOS data
        gate("MN1", "MP1", "CLK"),     # 12 clock inverter
        gate("MN2", "MP2", "ckn"),     # 13 clock inverter
        gate("MN12", "MP16", "ckp"),   # 14 transfer nMOS clock, feedback pMOS clock
        gate("MN13", "MP13", "m1"),    # 15 transfer data
        gate("MN16", "MP12", "ckn"),   # 16 feedback nMOS clock, transfer pMOS clock
        gate("MN17", "MP18", "s2"),    # 17 feedback
        gate("MN18", "MP17", "s2"),    # 18 feedback
        gate("MN18B", "MP18B", "s2"),  # 19 second feedback
        gate("MN17B", "MP17B", "s2"),  # 20 second feedback
        split("MN16B", "MP16B"),       # 21 second feedback clocks
        gate("MN15", "MP15", "s1"),    # 22 RSR inverter
        gate("MN14", "MP14", "s1"),    # 23 RSR inverter
        gate("MN14B", "MP14B", "s1"),  # 24 second RSR inverter
        gate("MN15B", "MP15B", "s1"),  # 25 second RSR inverter
        gate("MN19", "MP19", "s2"),    # 26 output inverter
    ]
    slots = [
        slot("c:gd", "c:gd", CLEAR),
        slot("c:dl", "c:dl", CLEAR + realign),
        slot("c:VSS", "c:VDD", CLEAR),
        slot("c:m2|c:VSS", "c:m2|c:VDD"),
        slot("u:nc1b", "u:pc1b", PADS),
        slot("c:c1", "c:c1", shared),
        slot("u:nc1", "u:pc1", PADS),
        slot("c:VSS", "c:VDD"),
        slot("u:VSS", "u:pk1", MIDDLE),
        slot("u:ni1", "c:m1", CLEAR),
        slot("c:m1", "u:pi1", CLEAR),
        slot("u:nk1", "c:VDD", CLEAR),
        slot("c:VSS|c:ckn", "|c:ckn", GAP),
        slot("c:VSS", "c:VDD", CLEAR),
        slot("c:ckp|c:s1", "c:ckp|c:pf1", GAP),
        slot("u:nt1", "c:VDD"),
        slot("c:VSS", "u:pt1"),
        slot("u:nf1", "c:s1", CLEAR),
        slot("u:nf2", "u:pf2"),
        slot("c:s1", "c:pf1|c:s1"),
        slot("u:nf2b", "u:pf2b", SECOND),
        slot("u:nf1b", "u:pf1b", MIDDLE),
        slot("c:VSS", "c:VDD"),
        slot("u:nr1", "u:pr1"),
        slot("c:s2", "c:s2"),
        slot("u:nr1b", "u:pr1b"),
        slot("c:VSS", "c:VDD"),
        slot("c:Q", "c:Q", CLEAR),
    ]
    b.frame()
    chains = Chains(b, slots, gates, left=b.t.edge_activ + 0.05)
    if chains.right > b.width - b.t.edge_activ:
        need = math.ceil(round((chains.right + b.t.edge_activ) / b.t.site, 6))
        raise ValueError(f"{NAME}: the chains end at {chains.right}, past {SITES} sites; {need} would hold them")
    chains.draw()
    rows = chains.rows
    t1, t2, t3 = rows["t1"], rows["t2"], rows["t3"]
    gx = chains.x_gate
    p_level = round((chains.strap("m1", "p").bottom + chains.strap("m1", "p").top) / 2, 3)

    def middle(strap):
        return round((strap.left + strap.right) / 2, 3)

    def up_from(strap, y):
        """An nMOS strap carried up to y."""
        x = middle(strap)
        wire(b, [(x, strap.top), (x, y)])
        return x

    def down_from(strap, y):
        """A pMOS strap carried down to y."""
        x = middle(strap)
        wire(b, [(x, strap.bottom), (x, y)])
        return x

    def m2(points):
        wire(b, points, "Metal2", M2)

    def lone(strap):
        """A pMOS strap met only by a via: taller, for M1.d."""
        b.box("Metal1", Box(strap.left, strap.bottom, strap.right, round(strap.top + 0.15, 3)))

    # ------------------------------------------------------------------------
    # Clock inverters and the clock lines
    # ------------------------------------------------------------------------

    clk = pad(b, chains, 12, "t1", dx=0.25)
    ckn_n, ckn_p = chains.strap("ckn", "n"), chains.strap("ckn", "p")
    x = up_from(ckn_n, ckn_p.bottom)
    a2 = pad(b, chains, 13, "t2", dx=-0.2)
    wire(b, [(x, t2), (a2[0], t2)])
    ckp_n, ckp_p = chains.strap("ckp", "n"), chains.strap("ckp", "p")
    ckp_x = up_from(ckp_n, ckp_p.bottom)

    ckn_pads = [pad(b, chains, k, "t2") for k in (8, 16)] + [a2]
    ckp_pads = [pad(b, chains, k, "t3") for k in (10, 14)] + [(ckp_x, t3)]
    for x, y in ckn_pads[:2] + ckp_pads[:2]:
        via(b, x, y, TALL_PAD)
    via(b, *a2)
    via(b, *ckp_pads[2])

    # Second feedback clocks: two gates in one column, each with its pad
    split_n = pad(b, chains, 21, round(t2 + SPLIT, 3), side="n")
    split_p = pad(b, chains, 21, "t3", side="p")
    via(b, *split_n, WIDE_PAD)
    via(b, *split_p, TALL_PAD)
    m2([(min(x for x, _ in ckn_pads), t2), (split_n[0], t2)])
    m2([(min(x for x, _ in ckp_pads), t3), (split_p[0], t3)])

    # ------------------------------------------------------------------------
    # Input and recovery stages: m1 across the D column
    # ------------------------------------------------------------------------

    d_pad = pad(b, chains, 9, "t1")
    m1_n, m1_p = chains.strap("m1", "n"), chains.strap("m1", "p")
    m1_nx = up_from(m1_n, t2)
    m1_px = down_from(m1_p, t1)
    wire(b, [(m1_px, t2), (m1_nx, t2)])

    # m1 west on Metal2 to the forward inverter and the C-elements
    forward = pad(b, chains, 2, "t1", dx=FORWARD)
    direct = pad(b, chains, 5, "t1", dx=DIRECT)
    second_direct = pad(b, chains, 4, "t1", dx=-DIRECT)
    via(b, *forward, WIDE_PAD)
    via(b, *direct, TALL_PAD)
    via(b, *second_direct, TALL_PAD)
    via(b, m1_px, t1)
    m2([(forward[0], t1), (m1_px, t1)])

    # m1 east: along t1 into the gap, over the clock inverters on the top
    # level, down in the next gap and along t2 to the transfer gate
    west_gap = chains.spans[12]
    east_gap = chains.spans[14]
    up_x = round(west_gap[0] + 0.75, 3)
    down_x = round(east_gap[0] + 0.75, 3)
    wire(b, [(m1_nx, t1), (up_x, t1), (up_x, p_level)])
    via(b, up_x, p_level)
    m2([(up_x, p_level), (down_x, p_level)])
    via(b, down_x, p_level)
    transfer = pad(b, chains, 15, "t2")
    wire(b, [(down_x, p_level), (down_x, t2), (transfer[0], t2)])

    # ------------------------------------------------------------------------
    # Guard-gate filter and C-elements
    # ------------------------------------------------------------------------

    # c1 from the C-elements' shared drains
    c1_n, c1_p = chains.strap("c1", "n"), chains.strap("c1", "p")
    c1_x = up_from(c1_n, c1_p.bottom)

    # c1 west on t3 to the pass pair, east on t3 to the recovery pMOS
    pass_pad = pad(b, chains, 0, "t3")
    via(b, *pass_pad, TALL_PAD)
    via(b, c1_x, t3)
    m2([(pass_pad[0], t3), (c1_x, t3)])
    recovery_p = pad(b, chains, 7, "t3")
    wire(b, [(c1_x, t3), (recovery_p[0], t3)])

    # c1 over the input stage on the top level, down to the recovery nMOS
    recovery_n = pad(b, chains, 11, "t3", dx=RECOVERY)
    via(b, c1_x, p_level)
    via(b, recovery_n[0], p_level)
    wire(b, [(recovery_n[0], p_level), recovery_n])
    m2([(c1_x, p_level), (recovery_n[0], p_level)])

    # gd from the pass pair's drain to both C-elements on t2
    gd_n, gd_p = chains.strap("gd", "n"), chains.strap("gd", "p")
    gd_x = up_from(gd_n, gd_p.bottom)
    guard = pad(b, chains, 6, "t2")
    second_guard = pad(b, chains, 3, "t2")
    via(b, gd_x, t2)
    via(b, *guard, TALL_PAD)
    via(b, *second_guard, TALL_PAD)
    m2([(gd_x, t2), (guard[0], t2)])

    # dl from the delay inverter's drain to the pass pair
    dl_n, dl_p = chains.strap("dl", "n"), chains.strap("dl", "p")
    up_from(dl_n, dl_p.bottom)

    # m2 from the forward inverter to the delay inverter on t3
    m2_n, m2_p = chains.strap("m2", "n"), chains.strap("m2", "p")
    m2_x = up_from(m2_n, m2_p.bottom)
    delay = pad(b, chains, 1, "t3", dx=round(chains.x_slot[2] - gx[1], 3))
    wire(b, [(m2_x, t3), (delay[0], t3)])

    # ------------------------------------------------------------------------
    # Transfer, feedback and RSR inverter
    # ------------------------------------------------------------------------

    s1_west, s1_east = chains.strap("s1", "n", 0), chains.strap("s1", "n", 1)
    s1_p, s1_second = chains.strap("s1", "p", 0), chains.strap("s1", "p", 1)
    west = up_from(s1_west, t1)
    up_from(s1_east, t1)
    down_from(s1_p, t1)
    down_from(s1_second, t1)
    rsr = pad(b, chains, 22, "t1", dx=round((chains.x_slot[23] - gx[22]), 3))
    pad(b, chains, 23, "t1", dx=round((chains.x_slot[23] - gx[23]), 3))
    wire(b, [(west, t1), (rsr[0], t1)])

    pf1_west, pf1_east = chains.strap("pf1", "p", 0), chains.strap("pf1", "p", 1)
    via(b, middle(pf1_west), p_level)
    via(b, middle(pf1_east), p_level)
    lone(pf1_west)
    lone(pf1_east)
    m2([(middle(pf1_west), p_level), (middle(pf1_east), p_level)])

    s2_n, s2_p = chains.strap("s2", "n"), chains.strap("s2", "p")
    s2_x = up_from(s2_n, s2_p.bottom)
    second = pad(b, chains, 19, "t3", dx=round((chains.x_slot[20] - gx[19]), 3))
    pad(b, chains, 20, "t3", dx=round((chains.x_slot[20] - gx[20]), 3))

    # s2 to the feedback gates: over the clock column on Metal2, and under
    # the s1 straps in poly, which joins both stacks' gates at t2
    via(b, middle(s2_p), p_level)
    via(b, second[0], p_level)
    wire(b, [second, (second[0], p_level)])
    m2([(second[0], p_level), (middle(s2_p), p_level)])
    bridge = round(chains.gates[17].l / 2, 3)
    b.box("GatPoly", Box(across(gx[17], chains.gates[17].l)[0], round(t2 - bridge, 3),
                         across(gx[19], chains.gates[19].l)[1], round(t2 + bridge, 3)))

    # s1 to the second RSR inverter in poly, under the s2 strap
    b.box("GatPoly", Box(across(gx[23], chains.gates[23].l)[0], round(t3 - bridge, 3),
                         across(gx[25], chains.gates[25].l)[1], round(t3 + bridge, 3)))
    output = pad(b, chains, 26, "t2")
    wire(b, [(s2_x, t2), (output[0], t2)])

    # ------------------------------------------------------------------------
    # Pins and probe labels
    # ------------------------------------------------------------------------

    q_n, q_p = chains.strap("Q", "n"), chains.strap("Q", "p")
    b.pin("Q", Box(q_n.left, q_n.bottom, q_n.right, q_p.top))
    pin_on_track(b, "CLK", clk[0], clk[1], "right")
    pin_on_track(b, "D", d_pad[0], d_pad[1], "down")
    for net, (x, y) in {"m1": (m1_nx, t2), "m2": (m2_x, t2), "c1": (c1_x, t1), "gd": (gd_x, t3),
                        "dl": (middle(dl_n), t2), "s1": (west, t1), "s2": (s2_x, t1),
                        "ckn": (ckn_pads[-1][0], t2), "ckp": (ckp_x, t2)}.items():
        b.label(net, x, y)
    b.rail_pins()
    return b


if __name__ == "__main__":
    sys.exit(main(build, NAME))
