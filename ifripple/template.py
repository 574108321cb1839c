"""The row template every ifripple row cell obeys (architecture, section 1)."""

from ifripple.tech import rule

SITE = "ifr_site"
SITE_WIDTH = 0.46
HEIGHT = 5.10

# supply rails on met1, li1 straps under them
RAIL_WIDTH = 0.48
STRAP_WIDTH = rule("li.1")

# met1 tracks, y = TRACK_OFFSET + TRACK_PITCH * k
TRACK_OFFSET = 0.17
TRACK_PITCH = 0.34
TRACK_COUNT = 15

# met2 tracks, x = SITE_WIDTH / 2 + SITE_WIDTH * j
MET2_OFFSET = SITE_WIDTH / 2

# nwell band: shared by rows flipped about VPWR
NWELL_BOTTOM = 2.89
OVERHANG = rule("nsd.1") / 2          # nwell and implants beyond the cell, met by the mirrored row
NDIFF_TOP = round(NWELL_BOTTOM - rule("difftap.9"), 3)
PDIFF_BOTTOM = round(NWELL_BOTTOM + rule("difftap.8"), 3)
PTAP_TOP = round(NWELL_BOTTOM - rule("difftap.11"), 3)
NTAP_BOTTOM = round(NWELL_BOTTOM + rule("difftap.10"), 3)

# tap implant islands: the least island, and how far it stays from the rail edge
ISLAND_MIN = rule("nsd.1")
ISLAND_EDGE = OVERHANG


def edge_margin(layer):
    """Least distance of a shape from a cell edge, so that any neighbour, mirrored, stays clean."""
    margins = {
        "diff": rule("difftap.3") / 2,
        "tap": rule("difftap.3") / 2,
        "poly": rule("poly.2") / 2,
        "licon": rule("licon.2") / 2,
        "pcon": rule("licon.2") / 2,
        "li": rule("li.3") / 2,
        "npc": rule("npc.2") / 2,
        "mcon": rule("ct.2") / 2,
        "met1": rule("m1.2") / 2,
        "hvtp": rule("hvtp.2") / 2,
    }
    return margins[layer]


def track_y(k):
    """Centre of met1 track k."""
    if not 0 <= k < TRACK_COUNT:
        raise ValueError(f"met1 track {k} outside 0..{TRACK_COUNT - 1}")
    return round(TRACK_OFFSET + TRACK_PITCH * k, 3)


def sites_for(width):
    """Sites needed for a cell of the given drawn width."""
    import math
    return max(1, math.ceil(round(width / SITE_WIDTH, 6)))
