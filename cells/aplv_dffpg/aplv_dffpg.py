# ----------------------------------------------------------------------------
# aplv_dffpg.py    Pass-transistor guard-gate flip-flop layout generator
# ----------------------------------------------------------------------------

import sys

from apsel.cell import CellBuilder, main
from apsel.chain import TALL_PAD, WIDE_PAD, Chains, Gate, pad, pin_on_track, slot, via, wire
from apsel.pcells import Box
from apsel.sizes import SIZES

NAME = "aplv_dffpg"
SITES = 36

# The three channel rows can't carry both clocks and the long nets past the
# drain straps, so those ride on Metal2: the clocks over rows t2 and t3, m1
# and c1 over the strap levels and over t1. The LEF covers it with OBS.
M2 = 0.20

# Slot lengths that keep pads, vias and straps apart
CLEAR = 0.80     # strap beside a pad or a via
GAP = 1.50       # no devices: a net changes level here
MIDDLE = 0.35    # two pads of different nets on neighbouring gates


def build(template=None):
    b = CellBuilder(NAME, SITES, template)
    size = SIZES[NAME]

    def gate(n, p, net):
        dn, dp = size[n], size[p]
        if dn.l != dp.l:
            raise ValueError(f"{NAME}: {n} and {p} share a column, so their lengths must match")
        return Gate(net, net, dn.l, dn.w, dp.w)

    # Columns west to east: guard-gate primary latch, input stage, clock
    # inverters, transfer and feedback, RSR inverter, output inverter
    gates = [
        gate("MN7", "MP7", "c1"),      # 0  pass pair
        gate("MN6", "MP6", "m1"),      # 1  delay inverter
        gate("MN5", "MP5", "m1"),      # 2  forward inverter
        gate("MN9", "MP9", "gd"),      # 3  C-element, delayed input
        gate("MN8", "MP8", "m2"),      # 4  C-element, forward input
        gate("MN10", "MP3", "ckp"),    # 5  TG nMOS, input-stage pMOS clock
        gate("MN4", "MP4", "D"),       # 6  input
        gate("MN3", "MP10", "ckn"),    # 7  input-stage nMOS clock, TG pMOS
        gate("MN1", "MP1", "CLK"),     # 8  clock inverter
        gate("MN2", "MP2", "ckn"),     # 9  clock inverter
        gate("MN11", "MP15", "ckp"),   # 10 transfer nMOS clock, feedback pMOS clock
        gate("MN12", "MP12", "m1"),    # 11 transfer data
        gate("MN15", "MP11", "ckn"),   # 12 feedback nMOS clock, transfer pMOS clock
        gate("MN16", "MP17", "s2"),    # 13 feedback
        gate("MN17", "MP16", "s2"),    # 14 feedback
        gate("MN14", "MP14", "s1"),    # 15 RSR inverter
        gate("MN13", "MP13", "s1"),    # 16 RSR inverter
        gate("MN18", "MP18", "s2"),    # 17 output inverter
    ]
    slots = [
        slot("c:gd", "c:gd", CLEAR),
        slot("c:dl", "c:dl", CLEAR),
        slot("c:VSS", "c:VDD", CLEAR),
        slot("c:m2|c:VSS", "c:m2|c:VDD"),
        slot("u:nc1", "u:pc1", MIDDLE),
        slot("c:c1", "c:c1|c:VDD", CLEAR),
        slot("c:m1", "u:pi1", CLEAR),
        slot("u:ni1", "c:m1", CLEAR),
        slot("c:VSS|c:ckn", "c:c1|c:ckn", GAP),
        slot("c:VSS", "c:VDD", CLEAR),
        slot("c:ckp|c:s1", "c:ckp|c:pf1", GAP),
        slot("u:nt1", "c:VDD"),
        slot("c:VSS", "u:pt1"),
        slot("u:nf1", "c:s1", CLEAR),
        slot("u:nf2", "u:pf2"),
        slot("c:s1|c:VSS", "c:pf1|c:VDD"),
        slot("u:nr1", "u:pr1"),
        slot("c:s2|c:VSS", "c:s2|c:VDD", CLEAR),
        slot("c:Q", "c:Q", CLEAR),
    ]
    b.frame()
    chains = Chains(b, slots, gates, left=b.t.edge_activ + 0.05)
    if chains.right > b.width - b.t.edge_activ:
        raise ValueError(f"{NAME}: the chains end at {chains.right}, past {SITES} sites")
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

    clk = pad(b, chains, 8, "t1", dx=0.25)
    ckn_n, ckn_p = chains.strap("ckn", "n"), chains.strap("ckn", "p")
    x = up_from(ckn_n, ckn_p.bottom)
    a2 = pad(b, chains, 9, "t2", dx=-0.2)
    wire(b, [(x, t2), (a2[0], t2)])
    ckp_n, ckp_p = chains.strap("ckp", "n"), chains.strap("ckp", "p")
    ckp_x = up_from(ckp_n, ckp_p.bottom)

    ckn_pads = [pad(b, chains, k, "t2") for k in (7, 12)] + [a2]
    ckp_pads = [pad(b, chains, k, "t3") for k in (5, 10)] + [(ckp_x, t3)]
    for x, y in ckn_pads[:2] + ckp_pads[:2]:
        via(b, x, y, TALL_PAD)
    via(b, *a2)
    via(b, *ckp_pads[2])
    m2([(min(x for x, _ in ckn_pads), t2), (max(x for x, _ in ckn_pads), t2)])
    m2([(min(x for x, _ in ckp_pads), t3), (max(x for x, _ in ckp_pads), t3)])

    # ------------------------------------------------------------------------
    # Input stage: m1 across the D column, c1 from end to end
    # ------------------------------------------------------------------------

    d_pad = pad(b, chains, 6, "t1")
    m1_n, m1_p = chains.strap("m1", "n"), chains.strap("m1", "p")
    m1_nx = up_from(m1_n, t2)
    m1_px = down_from(m1_p, t2)
    wire(b, [(m1_nx, t2), (m1_px, t2)])

    # m1 west on Metal2 over the rows to the delay and forward inverters
    bridge = pad(b, chains, 1, "t1", dx=round((chains.x_slot[2] - gx[1]), 3))
    pad(b, chains, 2, "t1", dx=round((chains.x_slot[2] - gx[2]), 3))
    via(b, m1_nx, t1)
    via(b, *bridge, WIDE_PAD)
    m2([(bridge[0], t1), (m1_nx, t1)])

    # m1 east: along t3 into the gap, over the clock inverters on the top
    # level, down in the next gap and along t2 to the transfer gate
    west_gap = chains.spans[8]
    east_gap = chains.spans[10]
    up_x = round(west_gap[0] + 0.75, 3)
    down_x = round(east_gap[0] + 0.75, 3)
    wire(b, [(m1_px, t3), (up_x, t3), (up_x, p_level)])
    via(b, up_x, p_level)
    m2([(up_x, p_level), (down_x, p_level)])
    via(b, down_x, p_level)
    transfer = pad(b, chains, 11, "t2")
    wire(b, [(down_x, p_level), (down_x, t2), (transfer[0], t2)])

    # c1: C-element drain on both networks, the TG on the far side
    c1_n, c1_p = chains.strap("c1", "n"), chains.strap("c1", "p", 0)
    c1_far = chains.strap("c1", "p", 1)
    c1_nx = up_from(c1_n, t2)
    c1_px = down_from(c1_p, t2)
    wire(b, [(c1_nx, t2), (c1_px, t2)])
    via(b, c1_px, p_level)
    via(b, middle(c1_far), p_level)
    lone(c1_far)
    m2([(c1_px, p_level), (middle(c1_far), p_level)])

    # ------------------------------------------------------------------------
    # Guard-gate primary latch
    # ------------------------------------------------------------------------

    # c1 onto the pass pair on t3
    pass_pad = pad(b, chains, 0, "t3")
    via(b, *pass_pad, TALL_PAD)
    via(b, c1_px, t3)
    m2([(pass_pad[0], t3), (c1_px, t3)])

    # gd from the pass pair's drain to the C-element on t2
    gd_n, gd_p = chains.strap("gd", "n"), chains.strap("gd", "p")
    gd_x = up_from(gd_n, gd_p.bottom)
    guard = pad(b, chains, 3, "t2")
    via(b, gd_x, t2)
    via(b, *guard, TALL_PAD)
    m2([(gd_x, t2), (guard[0], t2)])

    # dl from the delay inverter's drain
    dl_n, dl_p = chains.strap("dl", "n"), chains.strap("dl", "p")
    up_from(dl_n, dl_p.bottom)

    # m2 from the forward inverter to the C-element on t1
    m2_n, m2_p = chains.strap("m2", "n"), chains.strap("m2", "p")
    m2_x = up_from(m2_n, m2_p.bottom)
    forward = pad(b, chains, 4, "t1")
    wire(b, [(m2_x, t1), (forward[0], t1)])

    # ------------------------------------------------------------------------
    # Transfer, feedback and RSR inverter
    # ------------------------------------------------------------------------

    s1_west, s1_east = chains.strap("s1", "n", 0), chains.strap("s1", "n", 1)
    s1_p = chains.strap("s1", "p")
    west = up_from(s1_west, t1)
    up_from(s1_east, t1)
    down_from(s1_p, t1)
    rsr = pad(b, chains, 15, "t1", dx=round((chains.x_slot[16] - gx[15]), 3))
    pad(b, chains, 16, "t1", dx=round((chains.x_slot[16] - gx[16]), 3))
    wire(b, [(west, t1), (rsr[0], t1)])

    pf1_west, pf1_east = chains.strap("pf1", "p", 0), chains.strap("pf1", "p", 1)
    via(b, middle(pf1_west), p_level)
    via(b, middle(pf1_east), p_level)
    lone(pf1_west)
    lone(pf1_east)
    m2([(middle(pf1_west), p_level), (middle(pf1_east), p_level)])

    s2_n, s2_p = chains.strap("s2", "n"), chains.strap("s2", "p")
    s2_x = up_from(s2_n, s2_p.bottom)
    feedback = pad(b, chains, 13, "t3", dx=round((chains.x_slot[14] - gx[13]), 3))
    pad(b, chains, 14, "t3", dx=round((chains.x_slot[14] - gx[14]), 3))
    wire(b, [(s2_x, t3), (feedback[0], t3)])
    output = pad(b, chains, 17, "t2")
    wire(b, [(s2_x, t2), (output[0], t2)])

    # ------------------------------------------------------------------------
    # Pins and probe labels
    # ------------------------------------------------------------------------

    q_n, q_p = chains.strap("Q", "n"), chains.strap("Q", "p")
    b.pin("Q", Box(q_n.left, q_n.bottom, q_n.right, q_p.top))
    pin_on_track(b, "CLK", clk[0], clk[1], "right")
    pin_on_track(b, "D", d_pad[0], d_pad[1], "right")
    for net, (x, y) in {"m1": (m1_nx, t2), "m2": (m2_x, t2), "c1": (c1_nx, t1), "gd": (gd_x, t3),
                        "dl": (middle(dl_n), t2), "s1": (west, t1), "s2": (s2_x, t1),
                        "ckn": (ckn_pads[-1][0], t2), "ckp": (ckp_x, t2)}.items():
        b.label(net, x, y)
    b.rail_pins()
    return b


if __name__ == "__main__":
    sys.exit(main(build, NAME))
