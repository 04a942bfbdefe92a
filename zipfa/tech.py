DBU = 0.001
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

RULES = {
    "NW.c": 0.31,     # nwell enclosure of p+ activ
    "NW.d": 0.31,     # nwell space to n+ activ
    "NW.e": 0.24,     # nwell enclosure of nwell tie
    "Act.a": 0.15,    # activ width
    "Act.b": 0.21,    # activ space
    "Act.c": 0.23,    # source/drain extension
    "Act.d": 0.122,   # activ area, um2
    "Gat.a": 0.13,    # gate length
    "Gat.b": 0.18,    # poly space
    "Gat.c": 0.18,    # poly end cap
    "Gat.d": 0.07,    # poly space to activ
    "pSD.c": 0.18,    # psd enclosure of p+ activ in nwell
    "pSD.d1": 0.03,   # psd space to n+ activ in nwell
    "pSD.i": 0.30,    # psd enclosure of pfet gate
    "pSD.j": 0.30,    # psd space to nfet gate
    "Cnt.a": 0.16,    # contact size
    "Cnt.b": 0.18,    # contact space
    "Cnt.c": 0.07,    # activ enclosure of contact
    "Cnt.d": 0.07,    # poly enclosure of contact
    "Cnt.e": 0.14,    # poly contact space to activ
    "Cnt.f": 0.11,    # activ contact space to poly
    "M1.a": 0.16,     # metal1 width
    "M1.b": 0.18,     # metal1 space
    "M1.c1": 0.05,    # metal1 endcap enclosure of contact
    "M1.d": 0.09,     # metal1 area, um2
}

# device limits of sg13_lv_nmos and sg13_lv_pmos
MIN_WIDTH = RULES["Act.a"]
MIN_LENGTH = RULES["Gat.a"]
