# ----------------------------------------------------------------------------
# aplv_fill_1.py    One-site filler layout generator
# ----------------------------------------------------------------------------

import sys

from apsel import template as tpl
from apsel.cell import CellBuilder, main

NAME = "aplv_fill_1"


def build(template=None):
    t = template or tpl.load()
    b = CellBuilder(NAME, 1, t)
    b.frame()
    b.rail_pins()
    return b


if __name__ == "__main__":
    sys.exit(main(build, NAME))
