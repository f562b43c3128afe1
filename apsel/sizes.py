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

# Guard-gate C-element: a stacked pair in each network, and a keeper of a
# narrow sense inverter and a narrower stacked feedback inverter.
CELEM = {
    "MN1": Device(NMOS, 0.40, 0.13),
    "MN2": Device(NMOS, 0.40, 0.13),
    "MP1": Device(PMOS, 0.60, 0.13),
    "MP2": Device(PMOS, 0.60, 0.13),
    "MN3": Device(NMOS, 0.30, 0.13),
    "MP3": Device(PMOS, 0.30, 0.13),
    "MN4": Device(NMOS, 0.15, 0.13),
    "MN5": Device(NMOS, 0.15, 0.13),
    "MP4": Device(PMOS, 0.15, 0.13),
    "MP5": Device(PMOS, 0.15, 0.13),
}

# Pass-transistor guard-gate flip-flop. Latch devices are as narrow as the
# three-row channel allows. The pass pair has an entry a device, because the
# SET study sizes each length on the stored value of m1 that it governs.
N, P = 0.40, 0.60
DFFPG = {name: Device(NMOS, N, 0.13) for name in (f"MN{k}" for k in range(1, 19))}
DFFPG.update({name: Device(PMOS, P, 0.13) for name in (f"MP{k}" for k in range(1, 19))})
DFFPG["MN7"] = Device(NMOS, N, 0.740)    # a stored 0 on m1, sized by the SET study
DFFPG["MP7"] = Device(PMOS, P, 0.195)    # a stored 1 on m1, sized by the SET study
# Every weak level that turns a C-element network on is a high passed by an
# nMOS and sensed by a long nMOS, whose threshold is low in this kit: a low
# passed by a pMOS and sensed by a pMOS crawled for 3 ns at ss, 1.08 V, 25 C
DFFPG["MN9"] = Device(NMOS, N, 1.000)    # senses the weak high on gd
DFFPG["MN20"] = Device(NMOS, N, 1.000)   # second pass pair, a stored 1 on m1
DFFPG["MP20"] = Device(PMOS, 0.30, 0.13)
DFFPG["MN21"] = Device(NMOS, N, 1.000)   # senses the weak high on gdb
DFFPG["MN22"] = Device(NMOS, N, 0.13)    # off at rest with gdp high, against MN21's leakage
DFFPG["MP21"] = Device(PMOS, 0.30, 0.13)
DFFPG["MN23"] = Device(NMOS, N, 0.13)    # c1b inverter
DFFPG["MP23"] = Device(PMOS, P, 0.13)
# Output inverter: the pMOS stops short of the channel row that carries s2
DFFPG["MN19"] = Device(NMOS, 0.54, 0.13)
DFFPG["MP19"] = Device(PMOS, 0.80, 0.13)

SIZES = {
    "aplv_inv_s1": INV_S1,
    "aplv_tap": {},
    "aplv_fill_1": {},
    "aplv_celem": CELEM,
    "aplv_dffpg": DFFPG,
}


def device(cell, name):
    try:
        return SIZES[cell][name]
    except KeyError:
        raise KeyError(f"no size for {cell}/{name}") from None
