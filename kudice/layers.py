import klayout.db as db

DBU_UM = 0.001

# the kit's layer map (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype))


def box(left, bottom, right, top):
    return db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
