"""SKY130 rule values and layer numbers used by the cell compiler and view writers.

Values are in um and keyed by the rule names of the SkyWater SKY130 periphery rules. Where the kit's
DRC (Magic's full rules, the KLayout deck) disagrees with a value here, the kit decides and this table
is mended.
"""

import math

# GDS layer map of sky130A, (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

# Routing layers that can carry a pin, with their label and pin purposes
PIN_LAYERS = {
    "li1": ("li1.label", "li1.pin"),
    "met1": ("met1.label", "met1.pin"),
    "met2": ("met2.label", "met2.pin"),
}

# LEF names of the routing layers, as in the kit's technology LEF
LEF_LAYER = {"li1": "li1", "met1": "met1", "met2": "met2"}

RULES = {
    # diffusion and tap
    "difftap.1": 0.15,    # width
    "difftap.2": 0.42,    # transistor width
    "difftap.2_sc": 0.36,  # transistor width under areaid.standardc
    "difftap.3": 0.27,    # spacing
    "difftap.8": 0.18,    # nwell enclosure of pdiff
    "difftap.9": 0.34,    # ndiff to nwell
    "difftap.10": 0.18,   # nwell enclosure of ntap
    "difftap.11": 0.13,   # ptap to nwell
    # poly
    "poly.1a": 0.15,      # width, least gate length
    "poly.2": 0.21,       # spacing
    "poly.4": 0.075,      # poly to diffusion
    "poly.7": 0.25,       # diffusion beyond gate
    "poly.8": 0.13,       # poly beyond diffusion
    # local interconnect contact
    "licon.1": 0.17,      # size
    "licon.2": 0.17,      # spacing
    "licon.5a": 0.04,     # diffusion enclosure
    "licon.5c": 0.06,     # diffusion enclosure, one pair of sides
    "licon.7": 0.12,      # tap enclosure, one pair of sides
    "licon.8": 0.05,      # poly enclosure
    "licon.8a": 0.08,     # poly enclosure, one pair of sides
    "licon.9": 0.235,     # poly contact to pdiff (with psd.5a)
    "licon.11": 0.055,    # diffusion contact to gate
    "licon.14": 0.19,     # poly contact to diffusion
    "npc.1": 0.27,        # width
    "npc.2": 0.27,        # spacing
    "npc.4": 0.09,        # npc to diffusion gate
    "npc.5": 0.1,         # npc enclosure of poly contact
    # implants
    "nsd.1": 0.38,        # width (psd.1 the same)
    "nsd.2": 0.38,        # spacing (psd.2 the same)
    "nsd.5a": 0.125,      # enclosure of diffusion
    # wells and threshold implant
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "hvtp.1": 0.38,       # width
    "hvtp.2": 0.38,       # spacing
    "hvtp.3": 0.18,       # enclosure of pfet gate
    "hvtp.4": 0.18,       # spacing to pfet gate
    # local interconnect
    "li.1": 0.17,         # width
    "li.3": 0.17,         # spacing
    "li.5": 0.08,         # enclosure of licon, one pair of sides
    "li.6": 0.0561,       # area
    # li1 to met1 contact
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
    "m1.1": 0.14,         # width
    "m1.2": 0.14,         # spacing
    "m1.4": 0.03,         # enclosure of mcon
    "m1.5": 0.06,         # enclosure of mcon, one pair of sides
    "m1.6": 0.083,        # area
    # met1 to met2 via
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    # tap area (nsd.10b, psd.10b)
    "nsd.10b": 0.07011,
    # manufacturing grid
    "x.1": 0.005,
}

GRID = RULES["x.1"]


def rule(name):
    """One rule value by the kit's name; an unknown name is an error."""
    if name not in RULES:
        raise KeyError(f"no rule {name!r} in ifripple.tech")
    return RULES[name]


def snap(value, up=True):
    """Round a coordinate onto the manufacturing grid."""
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 3)
    whole = math.ceil(steps) if up else math.floor(steps)
    return round(whole * GRID, 3)
