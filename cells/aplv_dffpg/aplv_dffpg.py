# ----------------------------------------------------------------------------
# aplv_dffpg.py    Pass-transistor guard-gate flip-flop layout generator
# ----------------------------------------------------------------------------

import math
import sys

from apsel.cell import CellBuilder, main
from apsel.chain import TALL_PAD, WIDE_PAD, Chains, Gate, pad, pin_on_track, slot, via, wire
from apsel.pcells import Box
from apsel.sizes import SIZES

NAME = "aplv_dffpg"
SITES = 47

# The three channel rows can't carry both clocks and the long nets past the
# drain straps, so those ride on Metal2: the clocks over rows t2 and t3 in
# the east; m2 and m1 over row t1, gdp over t2, gdb and c1 over t3, and c1b
# and gd over the nMOS strap level in the west; m1 and c1 over the pMOS
# strap level. The LEF covers it with OBS.
M2 = 0.20

# Slot lengths that keep pads, vias and straps apart
CLEAR = 0.80     # strap beside a pad or a via
GAP = 1.50       # no devices: a net changes level here
MIDDLE = 0.35    # two pads of different nets on neighbouring gates
PADS = 0.42      # as MIDDLE, with the west pad moved east of a strap
DIRECT = 0.15    # C-element direct input pad, east of the c1 strap
FILTER = 0.40    # forward and delay inverter pads, both moved into it
FORWARD = 0.135  # forward inverter pad, east of the m2 strap
DELAY = -0.135   # delay inverter pad, west of the dl strap
RECOVERY = 0.15  # recovery nMOS pad, east of a VDD strap
C1B = 0.14       # c1b inverter pad, east of the c1b strap
SENSE = -0.04    # gdp inverter's m2 pad, clear of its long gate
DROP = 0.33      # c1 via, east of a VDD strap
D_WEST = 0.025   # D's column west of its Metal2 track


def build(template=None):
    b = CellBuilder(NAME, SITES, template)
    size = SIZES[NAME]

    def gate(n, p, net, p_net=None):
        """A column with a device in each network, the pMOS gate on p_net if given."""
        dn, dp = size[n], size[p]
        return Gate(net, p_net or net, dn.l, dn.w, dp.w, lp=dp.l)

    def half(name, side, net):
        """A column with a device in one network only."""
        device = size[name]
        if side == "n":
            return Gate(net, None, device.l, wn=device.w)
        return Gate(None, net, device.l, wp=device.w)

    # Columns west to east: c1b inverter, gdp inverter, second pass pair,
    # guard-gate filter and C-element, recovery and input tristates
    # interleaved, clock inverters, transfer and feedback, RSR inverter,
    # output inverter
    gates = [
        gate("MN23", "MP23", "c1"),    # 0  c1b inverter
        half("MN22", "n", "m2"),       # 1  gdp inverter, m2 device
        gate("MN21", "MP21", "gdb"),   # 2  gdp inverter
        gate("MN20", "MP20", "c1b"),   # 3  second pass pair
        gate("MN5", "MP5", "m1"),      # 4  forward inverter
        gate("MN6", "MP6", "m2"),      # 5  delay inverter
        gate("MN7", "MP7", "c1"),      # 6  pass pair
        gate("MN8", "MP8", "m1"),      # 7  C-element, direct input
        gate("MN9", "MP9", "gd", "gdp"),   # 8  C-element, delayed inputs
        half("MP11", "p", "c1"),       # 9  recovery pMOS data
        gate("MN3", "MP10", "ckn"),    # 10 input-stage nMOS clock, recovery pMOS clock
        gate("MN4", "MP4", "D"),       # 11 input
        gate("MN10", "MP3", "ckp"),    # 12 recovery nMOS clock, input-stage pMOS clock
        half("MN11", "n", "c1"),       # 13 recovery nMOS data
        gate("MN1", "MP1", "CLK"),     # 14 clock inverter
        gate("MN2", "MP2", "ckn"),     # 15 clock inverter
        gate("MN12", "MP16", "ckp"),   # 16 transfer nMOS clock, feedback pMOS clock
        gate("MN13", "MP13", "m1"),    # 17 transfer data
        gate("MN16", "MP12", "ckn"),   # 18 feedback nMOS clock, transfer pMOS clock
        gate("MN17", "MP18", "s2"),    # 19 feedback
        gate("MN18", "MP17", "s2"),    # 20 feedback
        gate("MN15", "MP15", "s1"),    # 21 RSR inverter
        gate("MN14", "MP14", "s1"),    # 22 RSR inverter
        gate("MN19", "MP19", "s2"),    # 23 output inverter
    ]

    def slots(dl):
        return [
            slot("c:c1b", "c:c1b"),
            slot("c:VSS", "c:VDD"),
            slot("u:ng1", "u:VDD"),
            slot("c:gdp|c:gdb", "c:gdp|c:gdb"),
            slot("c:m2", "c:m2"),
            slot("c:VSS", "c:VDD", FILTER),
            slot("c:dl", "c:dl", dl),
            slot("c:gd|c:c1", "c:gd|c:c1"),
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
            slot("c:s1|c:VSS", "c:pf1|c:VDD"),
            slot("u:nr1", "u:pr1"),
            slot("c:s2|c:VSS", "c:s2|c:VDD", CLEAR),
            slot("c:Q", "c:Q", CLEAR),
        ]

    # The pins east of the C-element were placed with D's column a little
    # west of its Metal2 track, so the columns there move by whole sites;
    # the dl slot takes up the rest
    left = b.t.edge_activ + 0.05
    first = Chains(b, slots(0.0), gates, left)
    track = b.t.m2_track(math.ceil(round((first.x_gate[11] - b.t.m2_track(0)) / b.t.site, 6)))
    realign = round((track - D_WEST - first.x_gate[11]) % b.t.site, 3)
    dl = round(first.spans[6][1] - first.spans[6][0] + realign, 3)

    b.frame()
    chains = Chains(b, slots(dl), gates, left)
    if chains.right > b.width - b.t.edge_activ:
        need = math.ceil(round((chains.right + b.t.edge_activ) / b.t.site, 6))
        raise ValueError(f"{NAME}: the chains end at {chains.right}, past {SITES} sites; {need} would hold them")
    chains.draw()
    rows = chains.rows
    t1, t2, t3 = rows["t1"], rows["t2"], rows["t3"]
    gx = chains.x_gate
    p_level = round((chains.strap("m1", "p").bottom + chains.strap("m1", "p").top) / 2, 3)
    n_level = round((chains.strap("m1", "n").bottom + chains.strap("m1", "n").top) / 2, 3)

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

    def to_gate(net, gate_pad, level):
        """A net's drains carried up and over Metal2 at level to a gate pad; returns the strap's x."""
        x = up_from(chains.strap(net, "n"), chains.strap(net, "p").bottom)
        via(b, x, level)
        via(b, gate_pad[0], level)
        wire(b, [(gate_pad[0], level), gate_pad])
        m2([(x, level), (gate_pad[0], level)])
        return x

    # ------------------------------------------------------------------------
    # Clock inverters and the clock lines
    # ------------------------------------------------------------------------

    clk = pad(b, chains, 14, "t1", dx=0.25)
    ckn_n, ckn_p = chains.strap("ckn", "n"), chains.strap("ckn", "p")
    x = up_from(ckn_n, ckn_p.bottom)
    a2 = pad(b, chains, 15, "t2", dx=-0.2)
    wire(b, [(x, t2), (a2[0], t2)])
    ckp_n, ckp_p = chains.strap("ckp", "n"), chains.strap("ckp", "p")
    ckp_x = up_from(ckp_n, ckp_p.bottom)

    ckn_pads = [pad(b, chains, k, "t2") for k in (10, 18)] + [a2]
    ckp_pads = [pad(b, chains, k, "t3") for k in (12, 16)] + [(ckp_x, t3)]
    for x, y in ckn_pads[:2] + ckp_pads[:2]:
        via(b, x, y, TALL_PAD)
    via(b, *a2)
    via(b, *ckp_pads[2])
    m2([(min(x for x, _ in ckn_pads), t2), (max(x for x, _ in ckn_pads), t2)])
    m2([(min(x for x, _ in ckp_pads), t3), (max(x for x, _ in ckp_pads), t3)])

    # ------------------------------------------------------------------------
    # Input and recovery stages: m1 across the D column
    # ------------------------------------------------------------------------

    d_pad = pad(b, chains, 11, "t1")
    m1_n, m1_p = chains.strap("m1", "n"), chains.strap("m1", "p")
    m1_nx = up_from(m1_n, t2)
    m1_px = down_from(m1_p, t1)
    wire(b, [(m1_px, t2), (m1_nx, t2)])

    # m1 west on Metal2 to the forward inverter and the C-element. The
    # forward inverter's via sits east of its pad, clear of m2's via.
    forward = pad(b, chains, 4, "t1", dx=FORWARD)
    forward_via = round(forward[0] + 0.10, 3)
    direct = pad(b, chains, 7, "t1", dx=DIRECT)
    via(b, forward_via, t1, WIDE_PAD)
    via(b, *direct, TALL_PAD)
    via(b, m1_px, t1)
    m2([(forward_via, t1), (m1_px, t1)])

    # m1 east: along t1 into the gap, over the clock inverters on the top
    # level, down in the next gap and along t2 to the transfer gate
    west_gap = chains.spans[14]
    east_gap = chains.spans[16]
    up_x = round(west_gap[0] + 0.75, 3)
    down_x = round(east_gap[0] + 0.75, 3)
    wire(b, [(m1_nx, t1), (up_x, t1), (up_x, p_level)])
    via(b, up_x, p_level)
    m2([(up_x, p_level), (down_x, p_level)])
    via(b, down_x, p_level)
    transfer = pad(b, chains, 17, "t2")
    wire(b, [(down_x, p_level), (down_x, t2), (transfer[0], t2)])

    # ------------------------------------------------------------------------
    # Guard-gate filter and C-element
    # ------------------------------------------------------------------------

    # c1 from the C-element's drains
    c1_n, c1_p = chains.strap("c1", "n"), chains.strap("c1", "p")
    c1_x = up_from(c1_n, c1_p.bottom)

    # c1 on t3 from the pass pair east to the recovery pMOS
    pass_pad = pad(b, chains, 6, "t3")
    via(b, *pass_pad, TALL_PAD)
    via(b, c1_x, t3)
    recovery_p = pad(b, chains, 9, "t3")
    via(b, *recovery_p, TALL_PAD)
    m2([(pass_pad[0], t3), (recovery_p[0], t3)])

    # c1 on the top level, west to the c1b inverter and east over the input
    # stage, down to the recovery nMOS. West of the gdp inverter's pMOS its
    # source has no contact, so c1 drops there, clear of the VDD strap.
    drop = round(chains.strap("VDD", "p").right + DROP, 3)
    c1b_gate = pad(b, chains, 0, "t3", dx=C1B)
    recovery_n = pad(b, chains, 13, "t3", dx=RECOVERY)
    for x in (drop, c1_x, recovery_n[0]):
        via(b, x, p_level)
    wire(b, [(drop, p_level), (drop, t3), c1b_gate])
    wire(b, [(recovery_n[0], p_level), recovery_n])
    m2([(drop, p_level), (recovery_n[0], p_level)])

    # gd from the pass pair's drain to the C-element on the nMOS level
    gd_x = to_gate("gd", pad(b, chains, 8, "t1", side="n"), n_level)

    # dl from the delay inverter's drain to the pass pair
    dl_n, dl_p = chains.strap("dl", "n"), chains.strap("dl", "p")
    up_from(dl_n, dl_p.bottom)

    # m2 from the forward inverter to the delay inverter on t3, and west on
    # t1 to the gdp inverter
    m2_n, m2_p = chains.strap("m2", "n"), chains.strap("m2", "p")
    m2_x = up_from(m2_n, m2_p.bottom)
    delay = pad(b, chains, 5, "t3", dx=DELAY)
    wire(b, [(m2_x, t3), (delay[0], t3)])
    # m2's via on t1 sits west of its strap, clear of the forward inverter's pad
    sense = pad(b, chains, 1, "t1", dx=SENSE)
    stub = round(m2_x - 0.10, 3)
    wire(b, [(stub, t1), (m2_x, t1)])
    via(b, stub, t1)
    via(b, *sense, WIDE_PAD)
    m2([(sense[0], t1), (stub, t1)])

    # ------------------------------------------------------------------------
    # Second pass pair, c1b and gdp inverters
    # ------------------------------------------------------------------------

    # c1b from the inverter's drains to the second pass pair on the nMOS level
    c1b_x = to_gate("c1b", pad(b, chains, 3, "t1"), n_level)

    # gdb from the second pass pair's drains west over gdp on t3
    gdb_n, gdb_p = chains.strap("gdb", "n"), chains.strap("gdb", "p")
    gdb_x = up_from(gdb_n, gdb_p.bottom)
    inverse = pad(b, chains, 2, "t3")
    via(b, gdb_x, t3)
    via(b, *inverse, TALL_PAD)
    m2([(inverse[0], t3), (gdb_x, t3)])

    # gdp from the inverter's drains to the C-element's pMOS on t2
    gdp_x = to_gate("gdp", pad(b, chains, 8, "t3", side="p"), t2)

    # ------------------------------------------------------------------------
    # Transfer, feedback and RSR inverter
    # ------------------------------------------------------------------------

    s1_west, s1_east = chains.strap("s1", "n", 0), chains.strap("s1", "n", 1)
    s1_p = chains.strap("s1", "p")
    west = up_from(s1_west, t1)
    up_from(s1_east, t1)
    down_from(s1_p, t1)
    rsr = pad(b, chains, 21, "t1", dx=round((chains.x_slot[22] - gx[21]), 3))
    pad(b, chains, 22, "t1", dx=round((chains.x_slot[22] - gx[22]), 3))
    wire(b, [(west, t1), (rsr[0], t1)])

    pf1_west, pf1_east = chains.strap("pf1", "p", 0), chains.strap("pf1", "p", 1)
    via(b, middle(pf1_west), p_level)
    via(b, middle(pf1_east), p_level)
    lone(pf1_west)
    lone(pf1_east)
    m2([(middle(pf1_west), p_level), (middle(pf1_east), p_level)])

    s2_n, s2_p = chains.strap("s2", "n"), chains.strap("s2", "p")
    s2_x = up_from(s2_n, s2_p.bottom)
    feedback = pad(b, chains, 19, "t3", dx=round((chains.x_slot[20] - gx[19]), 3))
    pad(b, chains, 20, "t3", dx=round((chains.x_slot[20] - gx[20]), 3))
    wire(b, [(s2_x, t3), (feedback[0], t3)])
    output = pad(b, chains, 23, "t2")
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
                        "ckn": (ckn_pads[-1][0], t2), "ckp": (ckp_x, t2), "c1b": (c1b_x, t2),
                        "gdb": (gdb_x, t2), "gdp": (gdp_x, t1)}.items():
        b.label(net, x, y)
    b.rail_pins()
    return b


if __name__ == "__main__":
    sys.exit(main(build, NAME))
