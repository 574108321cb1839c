"""Channel routing between a p row and an n row: met1 rows that join each net's columns.

Each net that meets the channel in more than one column, or is a port, gets a run of met1 in one row,
with a contact stack (poly or li up to met1) at every column where it meets the channel. Gates and
contacts of the n row reach up to their net's row, those of the p row reach down to theirs, and a
column where both rows carry the same net is one line through the whole channel. Where one column
holds an n-row net and a different p-row net, the first must run in a lower row than the second.
"""

from ifripple.sticks.parse import RAILS, Row, StickError, Token, is_gate_column

LOW, HIGH, FULL = "n", "p", "full"


def _terminals(upper, lower, rails):
    """Nets meeting the channel: every token of the row below; of the row above, all of a p row,
    and of an n row only feedthroughs and nets that the row below carries too."""
    below = {token.net for token in lower.tokens if token.net}
    terminals = {}
    for column, (top, bottom) in enumerate(zip(upper.tokens, lower.tokens)):
        top_net = top.net if top.net not in rails else None
        if top_net and upper.kind == "n" and not top.feed and top_net not in below:
            top_net = None
        bottom_net = bottom.net if bottom.net not in rails else None
        if top_net and top_net == bottom_net:
            terminals.setdefault(top_net, []).append((column, FULL))
            continue
        if top_net:
            terminals.setdefault(top_net, []).append((column, HIGH))
        if bottom_net:
            terminals.setdefault(bottom_net, []).append((column, LOW))
    return terminals


def _constraints(parts):
    """(lower part, upper part) pairs from columns shared by an n-row net and a p-row net."""
    by_column = {}
    for name, terminals in parts.items():
        for column, kind in terminals:
            by_column.setdefault(column, []).append((name, kind))
    pairs = set()
    for column, items in by_column.items():
        lows = [name for name, kind in items if kind == LOW]
        highs = [name for name, kind in items if kind == HIGH]
        for low in lows:
            for high in highs:
                pairs.add((low, high))
    return pairs


def _cycle(pairs):
    """Parts on some cycle of the 'runs below' relation, empty if there is none."""
    graph = {}
    for low, high in pairs:
        graph.setdefault(low, set()).add(high)
    on_cycle = set()
    for start in graph:
        stack = [(start, iter(graph.get(start, ())))]
        path = [start]
        seen = {start}
        while stack:
            node, children = stack[-1]
            child = next(children, None)
            if child is None:
                stack.pop()
                path.pop()
                continue
            if child == start:
                on_cycle.update(path)
            elif child not in seen:
                seen.add(child)
                stack.append((child, iter(graph.get(child, ()))))
                path.append(child)
    return on_cycle


def route(path, line, upper, lower, ports, rails=("VPWR", "VGND"), pinned=None, elsewhere=()):
    """Met1 rows, top to bottom, for a channel between two diffusion rows. Ports not yet in pinned
    get a run and a pin mark; a net met in one column only is fine if it is met elsewhere too."""
    pinned = set() if pinned is None else pinned
    columns = len(upper.tokens)
    terminals = _terminals(upper, lower, rails)
    parts = {}
    verticals = []
    for net, items in terminals.items():
        if len({column for column, _ in items}) > 1 or (net in ports and net not in pinned):
            parts[net] = items
        elif items[0][1] == FULL:
            verticals.append((items[0][0], net))
        elif net not in elsewhere:
            raise StickError(path, line, f"net {net} meets the channel in column {items[0][0]} only")

    # a net on a cycle with a full line splits into a low run and a high run, both on that line
    pairs = _constraints(parts)
    looped = _cycle(pairs)
    for name in sorted(looped):
        items = parts[name]
        full = [item for item in items if item[1] == FULL]
        if not full:
            continue
        del parts[name]
        parts[name + "#low"] = full + [item for item in items if item[1] == LOW]
        parts[name + "#high"] = full + [item for item in items if item[1] == HIGH]
    pairs = _constraints(parts)
    stuck = _cycle(pairs)
    if stuck:
        raise StickError(path, line, "the channel cannot order nets " + ", ".join(sorted(stuck)))

    # rows from the bottom, left edge first, below-constraints kept
    spans = {name: (min(c for c, _ in items), max(c for c, _ in items)) for name, items in parts.items()}
    rows = {}
    level = 0
    while len(rows) < len(parts):
        level += 1
        used = []
        for name in sorted(parts, key=lambda n: (spans[n][0], spans[n][1], n)):
            if name in rows:
                continue
            # a run whose column also holds a lower run keeps a row between, so their poly stacks part
            if any(high == name and rows.get(low, level) >= level - 1 for low, high in pairs):
                continue
            first, last = spans[name]
            if all(last + 1 < a or b + 1 < first for a, b in used):
                used.append(spans[name])
                rows[name] = level
        if level > 4 * len(parts) + 4:
            raise StickError(path, line, "the channel cannot place its nets")
    top = max(rows.values(), default=0)

    # what crosses each row at each column
    lines = []
    for name, items in parts.items():
        for column, kind in items:
            low, high = (0, top + 1) if kind == FULL else ((0, rows[name]) if kind == LOW
                                                             else (rows[name], top + 1))
            lines.append((column, name.split("#")[0], low, high))
    lines += [(column, net, 0, top + 1) for column, net in verticals]

    result = []
    for level in range(top, 0, -1):
        tokens = []
        for column in range(columns):
            through = [net for c, net, low, high in lines if c == column and low <= level <= high]
            here = [name for name, row in rows.items()
                    if row == level and spans[name][0] <= column <= spans[name][1]]
            if here:
                name = here[0]
                net = name.split("#")[0]
                if any(c == column for c, _ in parts[name]):
                    mark = "*" if net in ports and net not in pinned else ""
                    pinned.add(net)
                    tokens.append(Token(text=f"{net}+{mark}", column=column, net=net, pin=bool(mark),
                                        contact=True))
                else:
                    tokens.append(Token(text="-|" if through else "-", column=column))
            else:
                tokens.append(Token(text="|" if through else ".", column=column))
        result.append(Row(kind="m", width=None, tokens=tokens, line=line, part=None))
    return result


def expand_all(stick):
    """Replace each channel row by its met1 rows, top down; a channel between a p row and an n row
    puts its upper half above the well line."""
    pinned = set()
    while True:
        index = next((k for k, row in enumerate(stick.rows) if row.kind == "channel"), None)
        if index is None:
            return
        rows = stick.rows
        row = rows[index]
        if index == 0 or index == len(rows) - 1:
            raise StickError(stick.path, row.line, "a channel needs a diffusion row above and below")
        upper, lower = rows[index - 1], rows[index + 1]
        if upper.kind not in ("p", "n") or lower.kind != "n":
            raise StickError(stick.path, row.line, "a channel runs between a p or n row above and an n row below")
        elsewhere = _met_elsewhere(stick, upper, lower)
        routed = route(stick.path, row.line, upper, lower, set(stick.ports), rails=RAILS, pinned=pinned,
                       elsewhere=elsewhere)
        half = (len(routed) + 1) // 2 if upper.kind == "p" else 0
        for k, new in enumerate(routed):
            new.part = "p" if k < half else "n"
        stick.rows[index:index + 1] = routed


def _met_elsewhere(stick, upper, lower):
    """Nets that diffusion rows other than these two carry."""
    nets = set()
    for row in stick.rows:
        if row is upper or row is lower or row.kind not in ("n", "p"):
            continue
        nets.update(token.net for token in row.tokens if token.net)
    return nets

