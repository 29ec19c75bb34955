"""SKY130 GDS layer and datatype numbers used by the generators."""

import klayout.db as db

DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "cap2m": (97, 44),
    "diode": (81, 23),
    "prbndry": (235, 4),
}

# pin shapes and their labels, for the metals that carry ports
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# each contact or via and the two layers it joins
CUTS = {
    "licon": ("diff", "li1"),
    "mcon": ("li1", "met1"),
    "via": ("met1", "met2"),
    "via2": ("met2", "met3"),
    "via3": ("met3", "met4"),
    "via4": ("met4", "met5"),
}


def index(layout: db.Layout, name: str) -> int:
    if name in DRAWING:
        layer, datatype = DRAWING[name]
    elif name.endswith(".pin") and name[:-4] in PIN:
        layer, datatype = PIN[name[:-4]]
    elif name.endswith(".label") and name[:-6] in LABEL:
        layer, datatype = LABEL[name[:-6]]
    else:
        raise KeyError(f"unknown layer {name!r}")
    return layout.layer(layer, datatype)
