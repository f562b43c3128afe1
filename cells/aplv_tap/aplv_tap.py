# ----------------------------------------------------------------------------
# aplv_tap.py    Well and substrate tap layout generator
# ----------------------------------------------------------------------------

import sys

from apsel import template as tpl
from apsel.cell import CellBuilder, main
from apsel.pcells import well_tie_cut

NAME = "aplv_tap"


def build(template=None):
    t = template or tpl.load()
    b = CellBuilder(NAME, t.tap_sites, t)
    cut = well_tie_cut(t)
    b.frame(psd_cut=f"{cut.left},{cut.bottom},{cut.right},{cut.top}")
    b.place("TapTies")
    b.rail_pins()
    return b


if __name__ == "__main__":
    sys.exit(main(build, NAME))
