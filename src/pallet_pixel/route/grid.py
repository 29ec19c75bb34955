"""The router's track grid, derived from the rules of li1, met1, met2, mcon and via."""

from ..rules import GRID, rule

LAYERS = ("li1", "met1", "met2")

# each cut and the metals below and above it
CUTS = {"mcon": ("li1", "met1"), "via": ("met1", "met2")}

SPACING = {"li1": rule("li.3"), "met1": rule("m1.2"), "met2": rule("m2.2")}
MIN_WIDTH = {"li1": rule("li.1"), "met1": rule("m1.1"), "met2": rule("m2.1")}
MIN_AREA = {"li1": rule("li.6"), "met1": rule("m1.6"), "met2": rule("m2.6")}
CUT_SIZE = {"mcon": rule("ct.1"), "via": rule("via.1a")}
CUT_SPACING = {"mcon": rule("ct.2"), "via": rule("via.2")}

# enclosure of a cut on every side, and on two adjacent sides
ENCLOSURE_ALL = {
    ("mcon", "li1"): rule("ct.4"),
    ("mcon", "met1"): rule("m1.4"),
    ("via", "met1"): rule("via.4a"),
    ("via", "met2"): rule("m2.4"),
}
ENCLOSURE_ADJACENT = {
    ("mcon", "li1"): rule("ct.4"),
    ("mcon", "met1"): rule("m1.5"),
    ("via", "met1"): rule("via.5a"),
    ("via", "met2"): rule("m2.5"),
}

# A pad encloses its cut by the two-side rule on all four sides, so the
# one-side rules hold as well.
ENCLOSURE = {key: max(ENCLOSURE_ALL[key], ENCLOSURE_ADJACENT[key]) for key in ENCLOSURE_ALL}


def pad(layer: str) -> int:
    """The widest cut pad on a metal, or its least width where that is wider."""
    pads = [CUT_SIZE[cut] + 2 * ENCLOSURE[cut, layer] for cut, joined in CUTS.items() if layer in joined]
    return max(pads + [MIN_WIDTH[layer]])


def _even(value: int) -> int:
    step = 2 * GRID
    return -(-value // step) * step


# one pitch for all three layers: the widest pad plus its spacing, or two cuts
# at their spacing, whichever is larger
PITCH = _even(max([pad(layer) + SPACING[layer] for layer in LAYERS]
                  + [CUT_SIZE[cut] + CUT_SPACING[cut] for cut in CUTS]))

# Each wire fills its track up to one spacing from the next, so wires on
# adjacent tracks sit exactly one spacing apart and every pad fits inside.
WIDTH = {layer: (PITCH - SPACING[layer]) // (2 * GRID) * (2 * GRID) for layer in LAYERS}
HALF = {layer: WIDTH[layer] // 2 for layer in LAYERS}
CUT_HALF = {cut: CUT_SIZE[cut] // 2 for cut in CUTS}

# A cut that lands in a pin may sit off its track point by up to this much
# along one axis, so that the pin encloses it. The squares of the track point
# then still enclose it by the one-side rule along that axis and by the
# two-side rule along the other.
NUDGE = {cut: min((WIDTH[layer] - CUT_SIZE[cut]) // 2 - ENCLOSURE_ALL[cut, layer] for layer in joined)
         // GRID * GRID for cut, joined in CUTS.items()}

# preferred direction of each layer: "x" runs along rows, "y" along columns
PREFERRED = {"li1": "y", "met1": "x", "met2": "y"}

# search costs per track step and per cut; li1 is about a hundred times more
# resistive than met1, so it is only taken for short hops
STEP = {"li1": 4, "met1": 1, "met2": 1}

# A step against a layer's preferred direction is allowed and costs three
# steps along it, so short jogs stay on the layer and long runs change layer.
WRONG_WAY = 3
CUT_COST = {"mcon": 4, "via": 3}
