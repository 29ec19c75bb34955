"""SKY130 drawing rules that the generators use, in nm, each under its rule name.

Values are those of the kit's periphery rules (the Magic tech file and the
KLayout deck carry the same names). Where a generator needs a derived figure,
it builds it here from named rules so that every number has one source.
"""

GRID = 5

RULES = {
    # diffusion and tap
    "difftap.1": 150,    # diff or tap width
    "difftap.2": 420,    # transistor width
    "difftap.3": 270,    # diff or tap spacing
    "difftap.8": 180,    # nwell enclosure of p+ diff
    "difftap.9": 340,    # nwell spacing to n+ diff
    "difftap.10": 180,   # nwell enclosure of n+ tap
    "difftap.11": 130,   # nwell spacing to p+ tap
    # poly
    "poly.1a": 150,      # poly width (gate length)
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly spacing to diff
    "poly.5": 55,        # poly spacing to tap
    "poly.7": 250,       # diff extension past gate
    "poly.8": 130,       # poly extension past diff (end cap)
    # implants
    "nsd.1": 380,        # nsdm and psdm width
    "nsd.2": 380,        # nsdm and psdm spacing
    "nsd.5a": 125,       # implant enclosure of diff or tap
    "lvtn.1a": 380,
    "lvtn.2": 380,
    "lvtn.4b": 180,      # lvtn enclosure of gate
    "lvtn.3a": 360,      # lvt gate spacing to other gates
    "npc.1": 270,
    "npc.2": 270,
    "nwell.1": 840,
    "nwell.2a": 1270,
    # licon
    "licon.1": 170,      # contact size
    "licon.2": 170,      # contact spacing
    "licon.5a": 40,      # diff enclosure of contact
    "licon.5c": 60,      # diff enclosure of contact, one direction
    "licon.7": 120,      # tap enclosure of contact, one direction
    "licon.8": 50,       # poly enclosure of poly contact
    "licon.8a": 80,      # poly enclosure of poly contact, one direction
    "licon.9": 235,      # poly contact to p+ diff (with psdm.5a)
    "licon.11": 55,      # diff contact to gate
    "licon.14": 190,     # poly contact to diff
    "licon.npc": 100,    # npc enclosure of poly contact (Magic's grow)
    # li1
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,          # li enclosure of contact, one direction
    "li.6": 56100,       # li area, nm2
    # mcon and met1
    "ct.1": 170,
    "ct.2": 190,
    "ct.4": 0,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "m1.6": 83000,       # met1 area, nm2
    "m1.7": 140000,      # met1 hole area, nm2
    # via and met2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,
    "m2.6": 67600,       # met2 area, nm2
    "m2.7": 140000,      # met2 hole area, nm2
    # via2 and met3
    "via2.1a": 200,      # via2 size
    "via2.2": 200,       # via2 spacing
    "via2.4": 40,        # met2 enclosure of via2
    "via2.4a": 85,       # met2 enclosure of via2, two adjacent sides
    "via2.5": 65,        # met3 enclosure of via2 (m3.4)
    "m3.1": 300,         # met3 width
    "m3.2": 300,         # met3 spacing
    # via3, met3 and met4
    "via3.1": 200,       # via3 size
    "via3.2": 200,       # via3 spacing
    "via3.4": 60,        # met3 enclosure of via3
    "via3.5": 90,        # met3 enclosure of via3, two adjacent sides
    "m4.3": 65,          # met4 enclosure of via3
    # via4 and met5
    "via4.1": 800,       # via4 size
    "via4.2": 800,       # via4 spacing
    "via4.4": 190,       # met4 enclosure of via4
    "m5.3": 310,         # met5 enclosure of via4
    # MiM capacitors: capm on met3 (cap_mim_m3_1), cap2m on met4 (cap_mim_m3_2)
    "capm.1": 1000,      # capm width
    "capm.2a": 840,      # capm spacing
    "capm.3": 140,       # met3 enclosure of capm
    "capm.4": 140,       # capm enclosure of via3
    "capm.5": 140,       # capm spacing to via3
    "cap2m.1": 1000,     # cap2m width
    "cap2m.2a": 840,     # cap2m spacing
    "cap2m.2b": 1200,    # spacing of met4 plates under cap2m
    "cap2m.3": 140,      # met4 enclosure of cap2m
    "cap2m.4": 200,      # cap2m enclosure of via4
    "cap2m.5": 200,      # cap2m spacing to via4
    "cap2m.8": 140,      # cap2m spacing to via3; Magic's 0.08 um is taken from via3 grown by via3.4
}


def rule(name: str) -> int:
    """The value of a rule in nm (area rules in nm2)."""
    return RULES[name]


def snap(value: float) -> int:
    """Round a length in nm up to the manufacturing grid."""
    return int(-(-round(value) // GRID) * GRID)


def floor_grid(value: int) -> int:
    """Round a length in nm down to the manufacturing grid."""
    return value - value % GRID


def um(value_nm: int) -> float:
    return value_nm / 1000.0


def nm(value_um: float) -> int:
    value = round(value_um * 1000)
    if value % GRID:
        raise ValueError(f"{value_um} um is off the {GRID} nm grid")
    return value


# contact row geometry derived from the rules
CONTACT = rule("licon.1")
CONTACT_PITCH = rule("licon.1") + rule("licon.2")
MCON_PITCH = rule("ct.1") + rule("ct.2")
VIA_PITCH = rule("via.1a") + rule("via.2")
SD_WIDTH = rule("licon.1") + 2 * rule("licon.11")
WIDE_METAL = 3000    # met1 wider than this takes the 0.28 um spacing of m1.3ab


def contact_count(span: int, size: int, pitch: int, margin: int) -> int:
    """How many cuts of a row fit in span with margin at both ends."""
    room = span - 2 * margin - size
    return room // pitch + 1 if room >= 0 else 0


def contact_row(start: int, span: int, size: int, pitch: int, margin: int) -> list[int]:
    """Lower edges of a centred row of cuts within [start, start + span]."""
    count = contact_count(span, size, pitch, margin)
    used = size + (count - 1) * pitch
    first = start + (span - used) // 2
    first -= first % GRID
    return [first + k * pitch for k in range(count)]
