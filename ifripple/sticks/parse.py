"""Reader for stick diagrams (doc/sticks.md)."""

import os
import re
from dataclasses import dataclass, field

ROW_KINDS = {"n", "p", "ntap", "ptap", "w", "m"}
DIFFUSION_KINDS = {"n", "p", "ntap", "ptap"}
NET = r"[A-Za-z][A-Za-z0-9_]*"
NET_TOKEN = re.compile(rf"^({NET})(\*)?$")
GATE_TOKEN = re.compile(rf"^({NET})(!)?(?:/([0-9]*\.?[0-9]+))?$")
METAL_TOKEN = re.compile(rf"^({NET})(\+)?(\*)?$")
FEED_TOKEN = re.compile(rf"^({NET})([\^~])$")
NUMBER = re.compile(r"^[0-9]*\.?[0-9]+$")


class StickError(Exception):
    """A fault in a stick diagram, named by file and line."""

    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line


@dataclass
class Token:
    text: str
    column: int
    net: str = None       # resolved net, or None for '.'
    pin: bool = False     # marked with '*'
    length: float = None  # gate length, '/L'
    keeper: bool = False  # hvt gate, '!'
    contact: bool = False  # met1 row: mcon down to li1, '+'
    feed: str = None      # diffusion row: '^' passes through a gap, '~' passes over bare diffusion
    width: float = None   # diffusion row: its slice's width, where slices differ
    tap: str = None       # diffusion row: ntap or ptap, in a tap slice


@dataclass
class Row:
    kind: str
    width: float
    tokens: list
    line: int
    part: str             # 'p' above the well line, 'n' below


@dataclass
class Stick:
    name: str
    path: str
    sites: int = None     # None: as few as the columns need
    sites_line: int = 0
    ports_line: int = 0
    params: dict = field(default_factory=dict)
    pads: str = "tall"    # channel stacks: tall and narrow, or flat and wide
    rows: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)

    @property
    def columns(self):
        return len(self.rows[0].tokens) if self.rows else 0


def is_gate_column(column):
    return column % 2 == 1


def read(path, values=None):
    """Parse a stick file; every fault stops with its file and line. values override its params."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StickError(path, 0, f"cannot read: {error.strerror}") from None
    except UnicodeDecodeError as error:
        line = error.object[:error.start].count(b"\n") + 1
        raise StickError(path, line, f"not UTF-8 text (byte 0x{error.object[error.start]:02x})") from None
    numbered, params, renames = _expand(path, lines, values or {})

    stick = None
    in_grid = False
    ended = False
    part = "p"
    well_seen = False
    slices = []
    for number, text in numbered:
        words = text.split()
        if ended:
            raise StickError(path, number, "text after 'end'")

        # header
        if not in_grid:
            if words[0] == "cell" and len(words) == 2 and stick is None:
                if not re.match(rf"^{NET}$", words[1]):
                    raise StickError(path, number, f"bad cell name {words[1]!r}")
                named = os.path.splitext(os.path.basename(path))[0]
                if words[1] != named:
                    raise StickError(path, number, f"cell {words[1]} in a file named for {named}: "
                                     "rename the cell or the file")
                stick = Stick(name=words[1], path=path)
            elif stick is None:
                raise StickError(path, number, "the file must start with 'cell NAME'")
            elif words[0] == "sites" and len(words) == 2:
                if not words[1].isdigit() or int(words[1]) < 1:
                    raise StickError(path, number, f"sites wants a whole number, not {words[1]!r}")
                stick.sites = int(words[1])
                stick.sites_line = number
            elif words[0] == "ports" and len(words) > 1:
                if words.count("->") != 1:
                    raise StickError(path, number, "ports wants 'INPUTS -> OUTPUTS'")
                arrow = words.index("->")
                for port in words[1:arrow] + words[arrow + 1:]:
                    if not re.match(rf"^{NET}$", port):
                        raise StickError(path, number, f"bad port name {port!r}")
                stick.inputs = words[1:arrow]
                stick.outputs = words[arrow + 1:]
                stick.ports = stick.inputs + stick.outputs
                stick.ports_line = number
            elif words[0] == "pads" and len(words) == 2:
                if words[1] not in ("tall", "flat"):
                    raise StickError(path, number, f"pads are tall or flat, not {words[1]!r}")
                stick.pads = words[1]
            elif words == ["grid"]:
                in_grid = True
            else:
                raise StickError(path, number, f"unknown line {text!r}")
            continue

        # grid
        if words == ["end"]:
            ended = True
            continue
        if words == ["next"]:
            if not stick.rows or not well_seen:
                raise StickError(path, number, "'next' before a whole slice")
            slices.append(stick.rows)
            stick.rows = []
            part = "p"
            well_seen = False
            continue
        if words == ["channel"] and stick.rows and stick.rows[-1].kind == "n":
            stick.rows.append(Row(kind="channel", width=None, tokens=[], line=number, part="n"))
            continue
        if words in (["well"], ["channel"]):
            if well_seen:
                raise StickError(path, number, "a second 'well' line, or a channel between two p rows")
            well_seen = True
            part = "n"
            if words == ["channel"]:
                stick.rows.append(Row(kind="channel", width=None, tokens=[], line=number, part=None))
            continue
        kind = words[0]
        if kind not in ROW_KINDS:
            raise StickError(path, number, f"unknown row kind {kind!r}")
        width = None
        cells = words[1:]
        if kind in DIFFUSION_KINDS:
            if not cells or not NUMBER.match(cells[0]):
                raise StickError(path, number, f"row '{kind}' needs a width in um")
            width = float(cells[0])
            cells = cells[1:]
        if not cells:
            raise StickError(path, number, "row with no columns")
        row = Row(kind=kind, width=width, tokens=[], line=number, part=part)
        for column, text_token in enumerate(cells):
            row.tokens.append(_token(path, number, kind, column, text_token))
        width_rows = [other for other in stick.rows if other.kind != "channel"]
        if width_rows and len(row.tokens) != len(width_rows[0].tokens):
            raise StickError(path, number,
                             f"{len(row.tokens)} columns where the grid has {len(width_rows[0].tokens)}")
        if len(row.tokens) % 2 == 0:
            raise StickError(path, number, "a row needs an odd number of columns, with contact columns at both ends")
        if kind in ("ntap", "ptap") and kind[0] != ("n" if part == "p" else "p"):
            raise StickError(path, number, f"{kind} row on the wrong side of the well line")
        if kind in ("n", "p") and kind != part:
            raise StickError(path, number, f"'{kind}' row on the wrong side of the well line")
        stick.rows.append(row)

    if stick is None:
        raise StickError(path, len(lines), "no 'cell' line")
    if in_grid and not ended:
        raise StickError(path, len(lines), "grid without 'end'")
    if stick.rows and not well_seen:
        raise StickError(path, len(lines), "grid without a 'well' line")
    if slices:
        stick.rows = _join(path, slices + [stick.rows])
    for row in stick.rows:
        for token in row.tokens:
            if token.net in renames:
                token.text = renames[token.net] + token.text[len(token.net):]
                token.net = renames[token.net]
    stick.params = params
    _check_lone_nets(stick)
    from ifripple.sticks.channel import expand_all  # channel builds on this module
    expand_all(stick)
    return stick


# supplies and bodies: never routed, never a misspelling
RAILS = ("VPWR", "VGND", "VPB", "VNB")


def _check_lone_nets(stick):
    """A net written at one place only joins nothing: a misspelling, unless it is a port or a rail."""
    places = {}
    for row in stick.rows:
        for token in row.tokens:
            if token.net:
                places.setdefault(token.net, []).append((row.line, token.column))
    for net, found in places.items():
        if len(found) == 1 and net not in stick.ports and net not in RAILS:
            line, column = found[0]
            raise StickError(stick.path, line, f"net {net} in column {column} is written nowhere else: "
                             "correct its spelling, or list it in 'ports'")


PARAM = re.compile(r"^param\s+([a-z][a-z_]*)\s+([0-9]+)$")
REPEAT = re.compile(r"^repeat\s+([a-z][a-z_]*)$")
RENAME = re.compile(r"^rename\s+(\S+)\s+(\S+)$")


def _expand(path, lines, values):
    """Comments dropped, params read, repeat blocks written out; lines keep their numbers."""
    params = {}
    renames = {}
    kept = []
    for number, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        match = PARAM.match(text)
        if match:
            params[match.group(1)] = int(values.get(match.group(1), match.group(2)))
            if params[match.group(1)] < 1:
                raise StickError(path, number, f"param {match.group(1)} must be 1 or more")
            continue
        kept.append((number, text))

    def substitute(number, text, index):
        def value(match):
            name, minus = match.group(1), match.group(2)
            if name == "i":
                return str(index - (1 if minus else 0))
            if name not in params:
                raise StickError(path, number, f"no param {name}")
            return str(params[name] - (1 if minus else 0))
        return re.sub(r"\{([a-z][a-z_]*)(-1)?\}", value, text)

    out = []
    k = 0
    while k < len(kept):
        number, text = kept[k]
        match = REPEAT.match(text)
        if match:
            name = match.group(1)
            if name not in params:
                raise StickError(path, number, f"no param {name}")
            block = []
            k += 1
            while k < len(kept) and kept[k][1] not in ("next", "end"):
                block.append(kept[k])
                k += 1
            if not block:
                raise StickError(path, number, "repeat with nothing to repeat")
            for index in range(1, params[name] + 1):
                if index > 1:
                    out.append((number, "next"))
                out += [(line, substitute(line, body, index)) for line, body in block]
            continue
        rename = RENAME.match(text)
        if rename:
            renames[substitute(number, rename.group(1), 0)] = rename.group(2)
            k += 1
            continue
        out.append((number, substitute(number, text, 0) if "{" in text else text))
        k += 1
    return out, params, renames


# a tap slice stands among slices of devices, an ntap row for the p row and a ptap row for the n row
TAP_FOR = {"ntap": "p", "ptap": "n"}


def _join(path, slices):
    """Slices side by side, a gate column of '.' between neighbours. A p or n row may be of another
    width in each slice; the row is as tall as its widest. A slice of tap rows in place of the p and
    n rows puts well ties among the devices."""

    def shape(rows):
        return [(TAP_FOR.get(row.kind, row.kind), None if row.kind in ("n", "p", "ntap", "ptap") else row.width)
                for row in rows]

    devices = [piece for piece in slices if not any(row.kind in TAP_FOR for row in piece)]
    first = devices[0] if devices else slices[0]
    for other in slices:
        if shape(other) != shape(first):
            raise StickError(path, other[0].line, "a slice whose rows differ from the first slice's")
    rows = []
    for index, row in enumerate(first):
        tokens = []
        for number, piece in enumerate(slices):
            if number:
                tokens.append(Token(text=".", column=len(tokens)))
            kind = piece[index].kind
            for token in piece[index].tokens:
                token.column = len(tokens)
                if kind in ("n", "p", "ntap", "ptap"):
                    token.width = piece[index].width
                if kind in TAP_FOR and devices:
                    if is_gate_column(token.column) and token.text not in (".", "|"):
                        raise StickError(path, piece[index].line, f"tap slice with a gate in column {token.column}")
                    token.tap = kind
                tokens.append(token)
        widths = [piece[index].width for piece in slices if piece[index].width is not None]
        width = max(widths) if widths else None
        rows.append(Row(kind=row.kind, width=width, tokens=tokens, line=row.line, part=row.part))
    return rows


def _token(path, line, kind, column, text):
    gate = is_gate_column(column)
    if kind == "m":
        if text in (".", "|", "-", "-|"):
            return Token(text=text, column=column)
        match = METAL_TOKEN.match(text)
        if not match:
            raise StickError(path, line, f"unknown glyph {text!r} in column {column} of a met1 row")
        return Token(text=text, column=column, net=match.group(1), contact=bool(match.group(2)),
                     pin=bool(match.group(3)))
    if text in (".", "~", "|"):
        return Token(text=text, column=column)
    feed = FEED_TOKEN.match(text) if kind in ("n", "p") else None
    if feed:
        if gate and feed.group(2) == "~":
            raise StickError(path, line, f"'{text}': bare diffusion lies in contact columns")
        return Token(text=text, column=column, net=feed.group(1), feed=feed.group(2))
    if gate and kind in ("n", "p"):
        match = GATE_TOKEN.match(text)
        if not match:
            raise StickError(path, line, f"unknown glyph {text!r} in gate column {column}")
        length = float(match.group(3)) if match.group(3) else None
        return Token(text=text, column=column, net=match.group(1), length=length,
                     keeper=bool(match.group(2)))
    match = NET_TOKEN.match(text)
    if not match:
        raise StickError(path, line, f"unknown glyph {text!r} in column {column}")
    return Token(text=text, column=column, net=match.group(1), pin=bool(match.group(2)))
