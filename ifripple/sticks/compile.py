"""Stick diagram to layout: columns and rows spaced by the rules in ifripple.tech."""

import math
from dataclasses import dataclass, field

import gdstk

from ifripple import template
from ifripple.sticks.parse import DIFFUSION_KINDS, StickError, is_gate_column
from ifripple.tech import GRID, rule, snap

LICON = rule("licon.1")
HALF_LICON = LICON / 2
LI_HALF = rule("li.1") / 2
POLY_PAD_HALF_X = HALF_LICON + rule("licon.8")
POLY_PAD_HALF_Y = HALF_LICON + rule("licon.8a")
LI_PAD_HALF_Y = HALF_LICON + rule("li.5")
NPC_HALF = HALF_LICON + rule("npc.5")
PC_ROW_HEIGHT = 2 * max(POLY_PAD_HALF_Y, LI_PAD_HALF_Y)
WIRE_ROW_HEIGHT = rule("li.1")
MCON_HALF = rule("ct.1") / 2
MET1_PAD_HALF_X = MCON_HALF + rule("m1.4")
MET1_PAD_HALF_Y = MCON_HALF + rule("m1.5")
METAL_ROW_HEIGHT = 2 * MET1_PAD_HALF_Y

# flat pads: wide and low, for cells whose channels need every row they can get
FLAT_MET1_HALF_X = MCON_HALF + rule("m1.5")
FLAT_MET1_HALF_Y = MCON_HALF + rule("m1.4")
FLAT_POLY_HALF_X = HALF_LICON + rule("licon.8a")
FLAT_POLY_HALF_Y = HALF_LICON + rule("licon.8")
FLAT_LI_HALF_X = HALF_LICON + rule("li.5")
FLAT_ROW_HEIGHT = 2 * FLAT_POLY_HALF_Y
FLAT_METAL_HEIGHT = 2 * FLAT_MET1_HALF_Y
WIRE_HALF = rule("m1.1") / 2
KEEPER_EDGE = rule("hvtp.3") + rule("hvtp.2") / 2
KEEPER_SPACE = rule("hvtp.3") + rule("hvtp.4")
RAILS = {"p": "VPWR", "n": "VGND"}


@dataclass
class Shape:
    layer: str            # diff tap poly licon pcon li npc island hvtp
    x0: float
    y0: float
    x1: float
    y1: float
    net: str = None
    group: object = None  # shapes of one structure, never spaced from each other
    kind: str = None      # diffusion kind: n p ntap ptap
    row: int = None
    column: int = None
    keeper: bool = False

    def moved(self, dx=0.0, dy=0.0):
        return Shape(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy,
                     self.net, self.group, self.kind, self.row, self.column, self.keeper)

    def flipped(self, height):
        return Shape(self.layer, self.x0, height - self.y1, self.x1, height - self.y0,
                     self.net, self.group, self.kind, self.row, self.column, self.keeper)


@dataclass
class Label:
    layer: str
    text: str
    x: float
    y: float


@dataclass
class Layout:
    name: str
    width: float
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)      # (net, layer, rectangle)
    ports: list = field(default_factory=list)
    transistors: int = 0


def spacing(a, b):
    """Least spacing between two shapes, or None where no rule applies."""
    if a.group is not None and a.group == b.group:
        return None
    pair = {a.layer, b.layer}
    if pair <= {"diff", "tap"}:
        return rule("difftap.3")
    if pair == {"poly"}:
        if a.column == b.column and a.net == b.net:
            return None
        return rule("poly.2")
    if pair in ({"poly", "diff"}, {"poly", "tap"}):
        if _overlap(a, b):
            return None
        poly = a if a.layer == "poly" else b
        other = b if poly is a else a
        if poly.column in getattr(other, "gates", ()):
            return None
        return rule("poly.4")
    if pair == {"licon", "poly"}:
        return rule("licon.11")
    if pair in ({"pcon", "diff"}, {"pcon", "tap"}):
        diffusion = a if a.layer != "pcon" else b
        return rule("licon.9") if diffusion.kind == "p" else rule("licon.14")
    if pair <= {"licon", "pcon"}:
        return rule("licon.2")
    if pair == {"li"}:
        return None if _joined(a, b) else rule("li.3")
    if pair == {"npc", "licon"}:
        return rule("npc.4")
    if pair == {"npc"}:
        return None
    if pair == {"hvtp"}:
        return rule("hvtp.2")
    if pair == {"gate"}:
        if a.kind == b.kind == "p" and a.keeper != b.keeper:
            return KEEPER_SPACE
        return None
    if pair == {"hvtp", "gate"}:
        gate = a if a.layer == "gate" else b
        return rule("hvtp.4") if gate.kind == "p" and not gate.keeper else None
    if pair == {"met1"}:
        return None if _joined(a, b) else rule("m1.2")
    if pair == {"mcon"}:
        return rule("ct.2")
    return None


def _joined(a, b):
    """Shapes of one net that the compiler joins: one column, or one row."""
    if a.net is None or a.net != b.net:
        return False
    same_column = a.column is not None and a.column == b.column
    same_row = a.row is not None and a.row == b.row
    return same_column or same_row or a.row is None or b.row is None


def _overlap(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def _gap(a0, a1, b0, b1):
    return max(b0 - a1, a0 - b1)


# token resolution

@dataclass
class Cell:
    """A token's meaning after '~' and '|' are resolved."""
    li: str = None        # net on li1 at this place
    met1: str = None      # net on met1 at this place
    mcon: bool = False
    lone: bool = False    # met1 with no met1 of its net beside it
    poly: str = None      # net on poly at this place
    contact: bool = False  # diffusion or poly contact
    gate: bool = False
    diffusion: bool = False
    segment: int = None
    length: float = None
    keeper: bool = False


def resolve(stick):
    rows = stick.rows
    grid = [[Cell() for _ in row.tokens] for row in rows]
    segment = 0
    for r, row in enumerate(rows):
        for c, token in enumerate(row.tokens):
            cell = grid[r][c]
            gate = is_gate_column(c)
            text = token.text
            if row.kind in DIFFUSION_KINDS:
                if row.kind in ("ntap", "ptap") or token.tap:
                    if gate and text not in (".", "|"):
                        raise StickError(stick.path, row.line, f"tap row with a gate in column {c}")
                    if not gate and text == "~":
                        raise StickError(stick.path, row.line, "'~' in a tap row")
                    if not gate and token.net:
                        cell.li = token.net
                        cell.contact = True
                        cell.diffusion = True
                    continue
                if token.feed:
                    if gate:
                        cell.poly = token.net
                    else:
                        cell.li = token.net
                        cell.diffusion = token.feed == "~"
                    continue
                if gate:
                    if token.net:
                        cell.poly = token.net
                        cell.gate = True
                        cell.diffusion = True
                        cell.length = token.length or rule("poly.1a")
                        cell.keeper = token.keeper
                        if token.keeper and row.kind != "p":
                            raise StickError(stick.path, row.line, "a keeper '!' on a gate that is no pfet")
                else:
                    if token.net:
                        cell.li = token.net
                        cell.contact = True
                        cell.diffusion = True
                    elif text == "~":
                        cell.diffusion = True
            elif row.kind == "m":
                if token.net:
                    cell.met1 = token.net
                    if token.contact:
                        cell.li = token.net
                        cell.mcon = True
                        if gate:
                            cell.poly = token.net
                            cell.contact = True
            else:
                if gate and token.net:
                    cell.poly = token.net
                    cell.li = token.net
                    cell.contact = True
                elif token.net:
                    cell.li = token.net

    # '~' in wire rows: li from the left
    for r, row in enumerate(rows):
        if row.kind != "w":
            continue
        for c, token in enumerate(row.tokens):
            if token.text == "~":
                if c == 0 or grid[r][c - 1].li is None:
                    raise StickError(stick.path, row.line, f"'~' in column {c} has no wire to its left")
                grid[r][c].li = grid[r][c - 1].li

    # '-' in met1 rows: met1 from the left
    for r, row in enumerate(rows):
        if row.kind != "m":
            continue
        for c, token in enumerate(row.tokens):
            if token.text in ("-", "-|"):
                if c == 0 or grid[r][c - 1].met1 is None:
                    raise StickError(stick.path, row.line, f"'{token.text}' in column {c} has no met1 to its left")
                grid[r][c].met1 = grid[r][c - 1].met1

    for r, row in enumerate(rows):
        if row.kind == "m":
            for c in range(stick.columns):
                net = grid[r][c].met1
                beside = [grid[r][k].met1 for k in (c - 1, c + 1) if 0 <= k < stick.columns]
                grid[r][c].lone = net is not None and net not in beside

    # '|': the net above, else below
    for c in range(stick.columns):
        for r, row in enumerate(rows):
            if row.tokens[c].text not in ("|", "-|"):
                continue
            layer = "poly" if is_gate_column(c) else "li"
            net = _nearest(grid, rows, r, c, layer, -1) or _nearest(grid, rows, r, c, layer, 1)
            if net is None:
                raise StickError(stick.path, row.line, f"'|' in column {c} joins nothing")
            setattr(grid[r][c], layer, net)

    # poly passes under '~' and '-' where its line continues
    for c in range(1, stick.columns, 2):
        for r, row in enumerate(rows):
            if row.tokens[c].text in ("~", "-"):
                above = _nearest(grid, rows, r, c, "poly", -1, through=("~", "-"))
                below = _nearest(grid, rows, r, c, "poly", 1, through=("~", "-"))
                if above and above == below:
                    grid[r][c].poly = above

    # one gate length along each poly line
    for c in range(1, stick.columns, 2):
        r = 0
        while r < len(rows):
            net = grid[r][c].poly
            if net is None:
                r += 1
                continue
            end = r
            while end + 1 < len(rows) and grid[end + 1][c].poly == net:
                end += 1
            lengths = {grid[k][c].length for k in range(r, end + 1) if grid[k][c].gate}
            if len(lengths) > 1:
                raise StickError(stick.path, rows[r].line, f"poly line in column {c} has gate lengths "
                                 f"{sorted(lengths)}")
            length = lengths.pop() if lengths else rule("poly.1a")
            for k in range(r, end + 1):
                grid[k][c].length = length
            r = end + 1

    # diffusion segments
    for r, row in enumerate(rows):
        if row.kind not in ("n", "p"):
            continue
        c = 0
        while c < stick.columns:
            if not grid[r][c].diffusion:
                c += 1
                continue
            if not grid[r][c].contact:
                raise StickError(stick.path, row.line, f"diffusion starts without a contact in column {c}")
            segment += 1
            end = c
            while end + 2 < stick.columns and grid[r][end + 1].gate and grid[r][end + 2].diffusion:
                end += 2
            if not grid[r][end].contact:
                raise StickError(stick.path, row.line, f"diffusion ends without a contact in column {end}")
            if end + 1 < stick.columns and grid[r][end + 1].gate:
                raise StickError(stick.path, row.line, f"gate in column {end + 1} has no drain")
            for k in range(c, end + 1):
                grid[r][k].segment = segment
            c = end + 1
        for c in range(1, stick.columns, 2):
            if grid[r][c].gate and grid[r][c].segment is None:
                raise StickError(stick.path, row.line, f"gate in column {c} lies on no diffusion")
    for r, row in enumerate(rows):
        if row.kind in ("ntap", "ptap"):
            for c in range(0, stick.columns, 2):
                if grid[r][c].contact:
                    segment += 1
                    grid[r][c].segment = segment
    return grid


def _nearest(grid, rows, r, c, layer, step, through=("|", "-|")):
    k = r + step
    while 0 <= k < len(rows):
        text = rows[k].tokens[c].text
        value = getattr(grid[k][c], layer)
        if text in through and value is None:
            k += step
            continue
        return value
    return None


# shapes of one token, x about its column centre, y from its row's base

def row_height(row, cells, flat=False):
    if row.kind in DIFFUSION_KINDS:
        return row.width
    if row.kind == "m" and flat:
        return FLAT_ROW_HEIGHT if any(cell.contact for cell in cells) else FLAT_METAL_HEIGHT
    if row.kind == "m":
        return max(METAL_ROW_HEIGHT, PC_ROW_HEIGHT) if any(cell.contact for cell in cells) else METAL_ROW_HEIGHT
    if any(cell.contact for cell in cells):
        return PC_ROW_HEIGHT
    return WIRE_ROW_HEIGHT


def token_shapes(stick, r, c, cell, height, lengths, flat=False):
    row = stick.rows[r]
    gate_column = is_gate_column(c)
    length = cell.length or rule("poly.1a")
    shapes = []

    def add(layer, x0, y0, x1, y1, net=None, group=None, kind=None):
        shapes.append(Shape(layer, x0, y0, x1, y1, net, group, kind, r, c))

    tap = row.tokens[c].tap
    if row.kind in ("ntap", "ptap") or tap:
        if cell.contact:
            width = row.tokens[c].width or row.width
            least = LICON + 2 * rule("licon.7")
            if width < least - 1e-9:
                raise StickError(stick.path, row.line, f"tap {width} um is under {least:.3f} um (licon.7)")
            if LICON * width < rule("nsd.10b") - 1e-9:
                raise StickError(stick.path, row.line, f"tap area under {rule('nsd.10b')} um2 (nsd.10b)")
            middle = width / 2
            add("tap", -HALF_LICON, 0, HALF_LICON, width, group=("diffusion", cell.segment), kind=tap or row.kind)
            add("licon", -HALF_LICON, middle - HALF_LICON, HALF_LICON, middle + HALF_LICON)
            add("li", -LI_HALF, middle - LI_PAD_HALF_Y, LI_HALF, middle + LI_PAD_HALF_Y, net=cell.li)

            # a tap among devices carries its implant in an island over it alone
            if tap:
                reach = rule("nsd.5a")
                half = max(HALF_LICON + reach, template.ISLAND_MIN / 2)
                add("island", -half, -reach, half, width + reach, kind=tap)
        elif cell.li:
            add("li", -LI_HALF, 0, LI_HALF, height, net=cell.li)
        if cell.poly:
            add("poly", -length / 2, 0, length / 2, height, net=cell.poly)
        return shapes

    if row.kind in ("n", "p"):
        width = row.tokens[c].width or row.width
        least = rule("difftap.2_sc")
        if width < least - 1e-9:
            raise StickError(stick.path, row.line, f"device width {width} um is under {least} um (difftap.2)")
        group = ("diffusion", cell.segment)
        if cell.gate:
            if cell.length < rule("poly.1a") - 1e-9:
                raise StickError(stick.path, row.line,
                                 f"gate length {cell.length} um is under {rule('poly.1a')} um (poly.1a)")
            add("poly", -length / 2, -rule("poly.8"), length / 2, width + rule("poly.8"), net=cell.poly)
            add("diff", -length / 2, 0, length / 2, width, group=group, kind=row.kind)
            add("gate", -length / 2, 0, length / 2, width, kind=row.kind)
            shapes[-1].keeper = cell.keeper
        elif cell.contact:
            count = max(1, int((width - 2 * rule("licon.5c") + rule("licon.2")) // (LICON + rule("licon.2"))))
            pitch = LICON + rule("licon.2")
            first = width / 2 - (count - 1) * pitch / 2
            for k in range(count):
                y = first + k * pitch
                add("licon", -HALF_LICON, y - HALF_LICON, HALF_LICON, y + HALF_LICON)
            bottom = first - HALF_LICON - rule("li.5")
            top = first + (count - 1) * pitch + HALF_LICON + rule("li.5")
            add("li", -LI_HALF, bottom, LI_HALF, top, net=cell.li)
            reach = HALF_LICON + rule("licon.5a")
            add("diff", -reach, 0, reach, width, group=group, kind=row.kind)
        elif cell.diffusion:
            add("diff", 0, 0, 0, width, group=group, kind=row.kind)
            if cell.li:
                add("li", -LI_HALF, 0, LI_HALF, height, net=cell.li)
        else:
            if cell.li:
                add("li", -LI_HALF, 0, LI_HALF, height, net=cell.li)
            if cell.poly:
                add("poly", -length / 2, 0, length / 2, height, net=cell.poly)
        return shapes

    # met1 row; a lone pad grows to the least met1 area
    middle = height / 2
    met1_half, met1_high = (FLAT_MET1_HALF_X, FLAT_MET1_HALF_Y) if flat else (MET1_PAD_HALF_X, MET1_PAD_HALF_Y)
    if row.kind == "m" and cell.lone:
        met1_half = max(met1_half, snap(rule("m1.6") / (2 * met1_high) / 2))
    if row.kind == "m":
        if gate_column and cell.contact:
            poly_x, poly_y = (FLAT_POLY_HALF_X, FLAT_POLY_HALF_Y) if flat else (POLY_PAD_HALF_X, POLY_PAD_HALF_Y)
            li_x, li_y = (FLAT_LI_HALF_X, LI_HALF) if flat else (LI_HALF, LI_PAD_HALF_Y)
            add("pcon", -HALF_LICON, middle - HALF_LICON, HALF_LICON, middle + HALF_LICON)
            add("poly", -poly_x, middle - poly_y, poly_x, middle + poly_y, net=cell.poly)
            add("li", -li_x, middle - li_y, li_x, middle + li_y, net=cell.li)
            add("mcon", -MCON_HALF, middle - MCON_HALF, MCON_HALF, middle + MCON_HALF)
            add("met1", -met1_half, middle - met1_high, met1_half, middle + met1_high, net=cell.met1)
            return shapes
        if cell.met1 and (cell.mcon or not flat):
            half = met1_half if cell.mcon or not gate_column else rule("m1.1") / 2
            add("met1", -half, middle - met1_high, half, middle + met1_high, net=cell.met1)
        elif cell.met1:
            add("met1", -WIRE_HALF, middle - WIRE_HALF, WIRE_HALF, middle + WIRE_HALF, net=cell.met1)
        if cell.mcon:
            add("mcon", -MCON_HALF, middle - MCON_HALF, MCON_HALF, middle + MCON_HALF)
        if cell.li:
            add("li", -LI_HALF, 0, LI_HALF, height, net=cell.li)
        if cell.poly:
            add("poly", -length / 2, 0, length / 2, height, net=cell.poly)
        return shapes

    # wire row
    if gate_column and cell.contact:
        add("pcon", -HALF_LICON, middle - HALF_LICON, HALF_LICON, middle + HALF_LICON)
        add("poly", -POLY_PAD_HALF_X, middle - POLY_PAD_HALF_Y, POLY_PAD_HALF_X, middle + POLY_PAD_HALF_Y,
            net=cell.poly)
        add("li", -LI_HALF, middle - LI_PAD_HALF_Y, LI_HALF, middle + LI_PAD_HALF_Y, net=cell.li)
        return shapes
    if cell.li:
        add("li", -LI_HALF, 0, LI_HALF, height, net=cell.li)
    if cell.poly:
        add("poly", -length / 2, 0, length / 2, height, net=cell.poly)
    return shapes


# placement

def place_columns(stick, rows_shapes):
    """Column centres: each as far left as every row's shapes allow."""
    count = stick.columns
    x = [0.0] * count
    for j in range(count):
        least = x[j - 1] + GRID if j else 0.0
        for shapes in rows_shapes:
            for shape in shapes[j]:
                least = max(least, _edge(shape) - shape.x0)
        for i in range(j):
            for r, shapes in enumerate(rows_shapes):
                for a in shapes[i]:
                    for b in shapes[j]:
                        space = spacing(a, b)
                        if space is None:
                            continue
                        gap_y = _gap(a.y0, a.y1, b.y0, b.y1)
                        if gap_y >= space:
                            continue
                        need = space if gap_y <= 0 else math.sqrt(space ** 2 - gap_y ** 2)
                        least = max(least, x[i] + a.x1 - b.x0 + need)
        x[j] = snap(least)
    right = 0.0
    for shapes in rows_shapes:
        for j in range(count):
            for shape in shapes[j]:
                right = max(right, x[j] + shape.x1 + _edge(shape))
    return x, right


_EDGE_LAYERS = {"diff", "tap", "poly", "licon", "pcon", "li", "npc", "hvtp", "met1", "mcon"}


def _edge(shape):
    if shape.layer == "gate":
        return KEEPER_EDGE if shape.keeper else 0.0
    return template.edge_margin(shape.layer) if shape.layer in _EDGE_LAYERS else 0.0


def stack(stick, order, shapes_of, heights, rail):
    """Row bases, climbing from the rail edge; shapes are in the edge's frame."""
    strap = Shape("li", -1e3, -template.STRAP_WIDTH / 2, 1e3, template.STRAP_WIDTH / 2, net=rail)
    metal = Shape("met1", -1e3, -template.RAIL_WIDTH / 2, 1e3, template.RAIL_WIDTH / 2, net=rail)
    placed = [strap, metal]
    bases = {}
    floor = 0.0
    for r in order:
        shapes = shapes_of[r]
        base = floor
        for shape in shapes:
            if shape.layer in ("li", "met1"):
                continue
            elif shape.layer == "island":
                margin = template.ISLAND_EDGE
            else:
                margin = template.edge_margin(shape.layer) if shape.layer in _EDGE_LAYERS else 0.0
            base = max(base, margin - shape.y0)
        for a in placed:
            for b in shapes:
                space = spacing(a, b)
                if space is None:
                    continue
                gap_x = _gap(a.x0, a.x1, b.x0, b.x1)
                if gap_x >= space:
                    continue
                need = space if gap_x <= 0 else math.sqrt(space ** 2 - gap_x ** 2)
                base = max(base, a.y1 + need - b.y0)
        base = snap(base)
        bases[r] = base
        floor = base + heights[r]
        placed.extend(shape.moved(dy=base) for shape in shapes)
    return bases


def compile_stick(stick):
    grid = resolve(stick)
    rows = stick.rows
    lengths = {}
    for r in range(len(rows)):
        for c in range(stick.columns):
            if grid[r][c].gate:
                lengths[c] = grid[r][c].length
    flat_pads = stick.pads == "flat"
    heights = [row_height(row, grid[r], flat_pads) for r, row in enumerate(rows)]

    # shapes by row and column
    local = [[token_shapes(stick, r, c, grid[r][c], heights[r], lengths, flat_pads) for c in range(stick.columns)]
             for r in range(len(rows))]
    for r, row in enumerate(rows):
        gates = {c for c in range(stick.columns) if grid[r][c].gate}
        for column_shapes in local[r]:
            for shape in column_shapes:
                if shape.layer == "diff":
                    shape.gates = gates
    xs, right = place_columns(stick, local)
    sites = template.sites_for(right)
    if stick.sites is not None:
        if stick.sites < sites:
            raise StickError(stick.path, stick.sites_line, f"the columns need {sites} sites, the cell gives {stick.sites}")
        sites = stick.sites
    width = round(sites * template.SITE_WIDTH, 3)

    # absolute x, row-relative y
    flat = []
    for r in range(len(rows)):
        row_shapes = []
        for c in range(stick.columns):
            row_shapes.extend(shape.moved(dx=xs[c]) for shape in local[r][c])
        row_shapes.extend(_row_extras(stick, r, grid, xs, heights[r], width))
        flat.append(row_shapes)

    # rows of each part from its rail
    n_rows = [r for r, row in enumerate(rows) if row.part == "n"]
    p_rows = [r for r, row in enumerate(rows) if row.part == "p"]
    n_bases = stack(stick, list(reversed(n_rows)), {r: flat[r] for r in n_rows}, heights, "VGND")
    p_flipped = {r: [shape.flipped(heights[r]) for shape in flat[r]] for r in p_rows}
    p_bases = stack(stick, p_rows, p_flipped, heights, "VPWR")
    base = {}
    placed = {}
    for r in n_rows:
        base[r] = n_bases[r]
        placed[r] = [shape.moved(dy=n_bases[r]) for shape in flat[r]]
    for r in p_rows:
        base[r] = round(template.HEIGHT - p_bases[r] - heights[r], 3)
        placed[r] = [shape.moved(dy=base[r]) for shape in flat[r]]

    _join_islands(placed, p_rows)
    _check_parts(stick, placed, n_rows, p_rows)
    _check_bands(stick, placed)

    layout = Layout(name=stick.name, width=width)
    for r in placed:
        layout.shapes.extend(placed[r])
    layout.shapes.extend(_npc_fill([shape for r in placed for shape in placed[r] if shape.layer == "npc"]))
    layout.shapes.extend(_same_net_fill(layout.shapes))
    layout.shapes.extend(_joins(stick, grid, xs, placed, lengths, flat_pads))
    layout.shapes.extend(_pad_gaps(layout.shapes))
    layout.transistors = sum(1 for r in range(len(rows)) for c in range(stick.columns) if grid[r][c].gate)
    _labels(stick, grid, placed, layout)
    return layout


def _join_islands(placed, p_rows):
    """An ntap among devices sits at the well side of its row; its island reaches down to the well
    line, where the band of the n rows' implant meets it, so that no gap narrower than nsd.2 is left."""
    for r in p_rows:
        for shape in placed[r]:
            if shape.layer == "island" and shape.kind == "ntap" and shape.column is not None:
                shape.y0 = min(shape.y0, template.NWELL_BOTTOM)


def _row_extras(stick, r, grid, xs, height, width):
    """Shapes that belong to a row as a whole: npc strips, tap islands, hvtp."""
    row = stick.rows[r]
    extras = []
    pcs = [c for c in range(stick.columns)
           if row.kind in ("w", "m") and grid[r][c].contact and is_gate_column(c)]
    if pcs:
        middle = height / 2
        extras.append(Shape("npc", xs[pcs[0]] - NPC_HALF, middle - NPC_HALF, xs[pcs[-1]] + NPC_HALF,
                            middle + NPC_HALF, group=("npc", r), row=r))
    if row.kind in ("ntap", "ptap"):
        reach = rule("nsd.5a")
        extra = max(0.0, (template.ISLAND_MIN - (row.width + 2 * reach)) / 2)
        extras.append(Shape("island", 0, -reach - extra, width, row.width + reach + extra,
                            kind=row.kind, group=("island", r), row=r))
    # hvtp islands, one over each run of keepers with no other gate between
    runs = []
    current = None
    for c in range(1, stick.columns, 2):
        if grid[r][c].keeper:
            if current is None:
                current = [c, c]
                runs.append(current)
            current[1] = c
        elif grid[r][c].gate:
            current = None
    reach = rule("hvtp.3")
    for first, last in runs:
        extras.append(Shape("hvtp", xs[first] - grid[r][first].length / 2 - reach, -reach,
                            xs[last] + grid[r][last].length / 2 + reach,
                            (row.tokens[first].width or row.width) + reach,
                            group=("hvtp", r, first), row=r))
    return extras


def _npc_fill(strips):
    """Strips of npc closer than npc.2 are merged: npc may not be spaced any less."""
    fill = []
    strips = sorted(strips, key=lambda shape: shape.y0)
    for i, lower in enumerate(strips):
        for upper in strips[i + 1:]:
            gap_y = upper.y0 - lower.y1
            gap_x = _gap(lower.x0, lower.x1, upper.x0, upper.x1)
            if gap_y < rule("npc.2") and gap_x < rule("npc.2") and (gap_y > 0 or gap_x > 0):
                fill.append(Shape("npc", min(lower.x0, upper.x0), min(lower.y1, upper.y0),
                                  max(lower.x1, upper.x1), max(lower.y1, upper.y0)))
    return fill


_FILL_SPACING = {"poly": "poly.2", "li": "li.3", "met1": "m1.2"}


def _same_net_fill(shapes):
    """Fill gaps narrower than the spacing rule between shapes of one net, which would be notches."""
    fill = []
    for layer, name in _FILL_SPACING.items():
        space = rule(name)
        pieces = [s for s in shapes if s.layer == layer and s.net is not None]
        for i, a in enumerate(pieces):
            for b in pieces[i + 1:]:
                if a.net != b.net:
                    continue
                gap_x = _gap(a.x0, a.x1, b.x0, b.x1)
                gap_y = _gap(a.y0, a.y1, b.y0, b.y1)
                if a.column is None or a.column != b.column or not (gap_x < 0 and 1e-6 < gap_y < space - 1e-6):
                    continue
                low, high = min(a.y1, b.y1), max(a.y0, b.y0)
                left, right = max(a.x0, b.x0), min(a.x1, b.x1)
                bridged = any(c.net == a.net and c.x0 <= left and c.x1 >= right and c.y0 <= low
                              and c.y1 >= high for c in pieces)
                narrow = min(a.x1 - a.x0, b.x1 - b.x0) <= min(c.x1 - c.x0 for c in pieces
                                                              if c.column == a.column and c.net == a.net)
                if bridged and narrow:
                    continue
                fill.append(Shape(layer, left, low, right, high, net=a.net, column=a.column))
    return fill


def _pad_gaps(shapes):
    """Fill the gap between pads of one net in neighbouring columns of a row, as where a flat run
    meets a contact and the gate beside it, where the run alone would leave a notch."""
    fill = []
    for layer in ("li", "met1"):
        space = rule(_FILL_SPACING[layer])
        pieces = [s for s in shapes if s.layer == layer and s.net is not None]
        pads = [s for s in pieces if s.row is not None and s.column is not None]
        for i, a in enumerate(pads):
            for b in pads[i + 1:]:
                if a.net != b.net or a.row != b.row or abs(a.column - b.column) != 1:
                    continue
                gap_x = _gap(a.x0, a.x1, b.x0, b.x1)
                if _gap(a.y0, a.y1, b.y0, b.y1) >= 0 or not 1e-6 < gap_x < space - 1e-6:
                    continue
                gap = (min(a.x1, b.x1), max(a.y0, b.y0), max(a.x0, b.x0), min(a.y1, b.y1))
                if _open(gap, [c for c in pieces + fill if c.net == a.net]):
                    fill.append(Shape(layer, *gap, net=a.net, row=a.row))
    return fill


def _open(box, shapes):
    """Whether some of the box lies outside every shape."""
    rest = [gdstk.rectangle(box[:2], box[2:])]
    for shape in shapes:
        rest = gdstk.boolean(rest, [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1))], "not",
                             precision=1e-4)
        if not rest:
            return False
    return any(polygon.area() > 1e-8 for polygon in rest)


def _check_parts(stick, placed, n_rows, p_rows):
    for rn in n_rows:
        for rp in p_rows:
            for a in placed[rn]:
                for b in placed[rp]:
                    space = spacing(a, b)
                    if space is None:
                        continue
                    gap_x = _gap(a.x0, a.x1, b.x0, b.x1)
                    gap_y = _gap(a.y0, a.y1, b.y0, b.y1)
                    distance = math.hypot(max(gap_x, 0), max(gap_y, 0)) if gap_x > 0 or gap_y > 0 else 0
                    if distance < space - 1e-6:
                        raise StickError(stick.path, stick.rows[rp].line,
                                         f"{b.layer} here and {a.layer} of line {stick.rows[rn].line} are "
                                         f"{distance:.3f} um apart, under {space} um: the rows overfill "
                                         f"the {template.HEIGHT} um cell")


def _check_bands(stick, placed):
    for r, shapes in placed.items():
        row = stick.rows[r]
        for shape in shapes:
            if shape.layer == "diff" and shape.kind == "n" and shape.y1 > template.NDIFF_TOP + 1e-6:
                raise StickError(stick.path, row.line, f"ndiff reaches {shape.y1:.3f}, above {template.NDIFF_TOP} "
                                 "(difftap.9)")
            if shape.layer == "diff" and shape.kind == "p" and shape.y0 < template.PDIFF_BOTTOM - 1e-6:
                raise StickError(stick.path, row.line, f"pdiff reaches {shape.y0:.3f}, below "
                                 f"{template.PDIFF_BOTTOM} (difftap.8)")
            if shape.layer == "tap" and shape.kind == "ptap" and shape.y1 > template.PTAP_TOP + 1e-6:
                raise StickError(stick.path, row.line, f"ptap reaches {shape.y1:.3f} (difftap.11)")
            if shape.layer == "tap" and shape.kind == "ntap" and shape.y0 < template.NTAP_BOTTOM - 1e-6:
                raise StickError(stick.path, row.line, f"ntap reaches {shape.y0:.3f} (difftap.10)")


def _joins(stick, grid, xs, placed, lengths, flat=False):
    """Vertical li and poly between rows, diffusion segments and wires along rows."""
    rows = stick.rows
    joins = []

    def extent(r, c, layer):
        boxes = [s for s in placed[r] if s.column == c and s.layer == layer]
        if not boxes:
            return None
        return min(s.y0 for s in boxes), max(s.y1 for s in boxes)

    for c in range(stick.columns):
        gate_column = is_gate_column(c)
        layer = "poly" if gate_column else "li"
        for r in range(len(rows) - 1):
            upper, lower = grid[r][c], grid[r + 1][c]
            net = getattr(upper, layer)
            if net is None or net != getattr(lower, layer):
                continue
            half = upper.length / 2 if gate_column else LI_HALF
            top = extent(r, c, layer)
            bottom = extent(r + 1, c, layer)
            if top is None or bottom is None:
                continue

            # a long gate's line meets a pad no wider than the pad
            if gate_column:
                for k in (r, r + 1):
                    widths = [s.x1 - s.x0 for s in placed[k] if s.column == c and s.layer == layer]
                    half = round(min([half] + [w / 2 for w in widths]), 4)
            joins.append(Shape(layer, xs[c] - half, bottom[1], xs[c] + half, top[0], net=net, column=c))
        if not gate_column:
            first, last = 0, len(rows) - 1
            if grid[first][c].li == "VPWR":
                span = extent(first, c, "li")
                joins.append(Shape("li", xs[c] - LI_HALF, span[1], xs[c] + LI_HALF, template.HEIGHT,
                                   net="VPWR", column=c))
            if grid[last][c].li == "VGND":
                span = extent(last, c, "li")
                joins.append(Shape("li", xs[c] - LI_HALF, 0, xs[c] + LI_HALF, span[0], net="VGND", column=c))

    for r, row in enumerate(rows):
        shapes = placed[r]
        if row.kind in ("n", "p"):
            segments = {}
            for shape in shapes:
                if shape.layer == "diff":
                    segments.setdefault(shape.group, []).append(shape)
            for group, parts in segments.items():
                joins.append(Shape("diff", min(s.x0 for s in parts), min(s.y0 for s in parts),
                                   max(s.x1 for s in parts), max(s.y1 for s in parts), group=group,
                                   kind=row.kind, row=r))
        if row.kind == "m":
            for c, end, net in _runs([cell.met1 for cell in grid[r]]):
                middle = (extent(r, c, "met1")[0] + extent(r, c, "met1")[1]) / 2
                half = WIRE_HALF if flat else MET1_PAD_HALF_Y
                reach = 0.0 if flat else MET1_PAD_HALF_X
                joins.append(Shape("met1", xs[c] - reach, middle - half, xs[end] + reach, middle + half,
                                   net=net, row=r))
        if row.kind == "w":
            for c, end, net in _runs([cell.li for cell in grid[r]]):
                span = extent(r, c, "li")
                joins.append(Shape("li", xs[c] - LI_HALF, span[0], xs[end] + LI_HALF, span[1], net=net,
                                   row=r))
    return joins


def _runs(nets):
    """(first, last, net) of each run of two or more equal nets side by side."""
    c = 0
    while c < len(nets):
        net = nets[c]
        end = c
        while net is not None and end + 1 < len(nets) and nets[end + 1] == net:
            end += 1
        if end > c:
            yield c, end, net
        c = end + 1


def _labels(stick, grid, placed, layout):
    rows = stick.rows
    marked = {}
    for r, row in enumerate(rows):
        for c, token in enumerate(row.tokens):
            net = grid[r][c].li
            if net is None:
                continue
            boxes = [s for s in placed[r] if s.column == c and s.layer == "li"]
            if not boxes:
                continue
            box = boxes[-1]
            if token.pin:
                if net in marked:
                    raise StickError(stick.path, row.line, f"pin {net} marked twice")
                marked[net] = box
            elif net.startswith("X_") and net not in marked:
                marked.setdefault(net, box)
    for net, box in marked.items():
        x = round((box.x0 + box.x1) / 2, 3)
        y = round((box.y0 + box.y1) / 2, 3)
        layout.labels.append(Label("li1.label", net, x, y))
        if not net.startswith("X_") or any(t.pin and grid[r][c].li == net
                                            for r, row in enumerate(rows) for c, t in enumerate(row.tokens)):
            layout.pins.append((net, "li1", (box.x0, box.y0, box.x1, box.y1)))
    pins = [net for net, _, _ in layout.pins]
    for port in stick.ports:
        if port not in pins and port not in ("VPWR", "VGND", "VPB", "VNB"):
            raise StickError(stick.path, stick.ports_line, f"port {port} has no pin mark '*'")
    layout.ports = pins
