# ----------------------------------------------------------------------------
# aplv_celem.py    Guard-gate C-element layout generator
# ----------------------------------------------------------------------------

import sys

from apsel.cell import CellBuilder, main
from apsel.chain import Chains, Gate, pad, pin_on_track, slot, wire
from apsel.pcells import Box
from apsel.sizes import SIZES

NAME = "aplv_celem"
SITES = 8

# Slot lengths that put B, A and Y on Metal2 tracks and keep each gate
# contact clear of the next column's poly or strap
PAD_CLEAR = 0.35
STRAP_CLEAR = 0.83
END_CLEAR = 0.61
FIRST_TRACK = 1


def build(template=None):
    b = CellBuilder(NAME, SITES, template)
    size = SIZES[NAME]
    element = Gate("B", "B", size["MN2"].l, size["MN2"].w, size["MP2"].w)
    sense = Gate("Y", "Y", size["MN3"].l, size["MN3"].w, size["MP3"].w)
    feedback = Gate("yk", "yk", size["MN4"].l, size["MN4"].w, size["MP4"].w)
    gates = [
        element,
        Gate("A", "A", size["MN1"].l, size["MN1"].w, size["MP1"].w),
        feedback,
        Gate("yk", "yk", size["MN5"].l, size["MN5"].w, size["MP5"].w),
        sense,
    ]
    slots = [
        slot("c:VSS", "c:VDD"),
        slot("u:nmid", "u:pmid", PAD_CLEAR),
        slot("c:Y", "c:Y", STRAP_CLEAR),
        slot("u:kn", "u:kp"),
        slot("c:VSS", "c:VDD"),
        slot("c:yk", "c:yk", END_CLEAR),
    ]
    b.frame()
    first = chains_left(b, slots, gates)
    chains = Chains(b, slots, gates, left=first)
    chains.draw()
    rows = chains.rows

    # Inputs: B low, A high, so each pad clears the other column
    bx, by = pad(b, chains, 0, "t1")
    ax, ay = pad(b, chains, 1, "t3")

    # Output strap through the channel
    low, high = chains.strap("Y", "n"), chains.strap("Y", "p")
    y_x = round((low.left + low.right) / 2, 3)
    b.pin("Y", Box(low.left, low.bottom, low.right, high.top))

    # Keeper: Y to the sense inverter on t1, yk back to the feedback pair on t3
    sx, sy = pad(b, chains, 4, "t1")
    wire(b, [(y_x, rows["t1"]), (sx, rows["t1"])])
    kx = round((chains.x_gate[2] + chains.x_gate[3]) / 2, 3)
    pad(b, chains, 2, "t3", dx=round(kx - chains.x_gate[2], 3))
    yk_low, yk_high = chains.strap("yk", "n"), chains.strap("yk", "p")
    k_x = round((yk_low.left + yk_low.right) / 2, 3)
    wire(b, [(k_x, yk_low.top), (k_x, yk_high.bottom)])
    wire(b, [(k_x, rows["t3"]), (kx, rows["t3"])])
    b.label("yk", k_x, rows["t2"])

    # Input pins: the pads, stretched along their rows to a Metal2 track
    pin_on_track(b, "B", bx, by, "left")
    # The source pad below leaves no Via1 room on B's own track, so an arm
    # climbs to the next Metal1 track
    arm = b.rules["M1_a"] / 2
    reach = min(y for y in b.t.m1_tracks() if y > by + arm)
    b.pin("B", Box(round(bx - arm, 3), by, round(bx + arm, 3), round(reach + arm, 3)))
    pin_on_track(b, "A", ax, ay, "up")
    b.rail_pins()
    return b


def chains_left(b, slots, gates):
    """Left end that puts the first column on a Metal2 track."""
    trial = Chains(b, slots, gates, left=0.0)
    return round(b.t.m2_track(FIRST_TRACK) - trial.x_gate[0], 3)


if __name__ == "__main__":
    sys.exit(main(build, NAME))
