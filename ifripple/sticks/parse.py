"""Reader for stick diagrams (doc/sticks.md)."""

import re
from dataclasses import dataclass, field

ROW_KINDS = {"n", "p", "ntap", "ptap", "w", "m"}
DIFFUSION_KINDS = {"n", "p", "ntap", "ptap"}
NET = r"[A-Za-z][A-Za-z0-9_]*"
NET_TOKEN = re.compile(rf"^({NET})(\*)?$")
GATE_TOKEN = re.compile(rf"^({NET})(!)?(?:/([0-9]*\.?[0-9]+))?$")
METAL_TOKEN = re.compile(rf"^({NET})(\+)?(\*)?$")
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
    rows: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)

    @property
    def columns(self):
        return len(self.rows[0].tokens) if self.rows else 0


def is_gate_column(column):
    return column % 2 == 1


def read(path):
    """Parse a stick file; every fault stops with its file and line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StickError(path, 0, f"cannot read: {error.strerror}") from None

    stick = None
    in_grid = False
    ended = False
    part = "p"
    well_seen = False
    for number, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        if ended:
            raise StickError(path, number, "text after 'end'")

        # header
        if not in_grid:
            if words[0] == "cell" and len(words) == 2 and stick is None:
                if not re.match(rf"^{NET}$", words[1]):
                    raise StickError(path, number, f"bad cell name {words[1]!r}")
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
            elif words == ["grid"]:
                in_grid = True
            else:
                raise StickError(path, number, f"unknown line {text!r}")
            continue

        # grid
        if words == ["end"]:
            ended = True
            continue
        if words in (["well"], ["channel"]):
            if well_seen:
                raise StickError(path, number, "a second 'well' or 'channel' line")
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
    for index, row in enumerate(list(stick.rows)):
        if row.kind == "channel":
            from ifripple.sticks.channel import expand  # channel builds on this module
            expand(stick, index)
            break
    return stick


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
