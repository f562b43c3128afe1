# ----------------------------------------------------------------------------
# layers.py    Kit layer names and GDS numbers used by the library
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1":       (19, 0),
    "Metal2":     (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD":        (14, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}

# Names as the kit's layer properties file spells them
KIT_NAMES = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing", "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text",
    "Via1": "Via1.drawing", "Metal2": "Metal2.drawing", "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text", "pSD": "pSD.drawing", "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}


def index(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
