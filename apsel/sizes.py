# ----------------------------------------------------------------------------
# sizes.py    Device sizes of every library cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass(frozen=True)
class Device:
    model: str
    w: float          # um, each finger
    l: float          # um
    nf: int = 1


# Stacked inverter: both devices of a network share one diffusion, so the
# middle node has no contact. Widths fill the template's bands.
INV_S1 = {
    "MN1": Device(NMOS, 0.68, 0.13),
    "MN2": Device(NMOS, 0.68, 0.13),
    "MP1": Device(PMOS, 1.04, 0.13),
    "MP2": Device(PMOS, 1.04, 0.13),
}

SIZES = {
    "aplv_inv_s1": INV_S1,
    "aplv_tap": {},
}


def device(cell, name):
    try:
        return SIZES[cell][name]
    except KeyError:
        raise KeyError(f"no size for {cell}/{name}") from None
