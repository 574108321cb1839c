"""Timing arcs of a cell from its function table: inputs, side states and senses."""

import itertools
import re
from dataclasses import dataclass

from ifripple.cells import FUNCTIONS


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                  # the related input
    output: str
    sense: str                # positive_unate or negative_unate
    states: tuple             # side states, each a tuple of (input, level) for the other inputs
    rise_only: bool = False   # a data input of a precharged cell: the output only rises by it


def evaluate(expression, values):
    """A Verilog-style expression of &, |, ^, ~ and ! over 0 and 1."""
    text = re.sub(r"[~!]", " not ", expression)
    text = text.replace("&", " and ").replace("|", " or ").replace("^", " != ")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, dict(values))))
    except Exception as error:
        raise ValueError(f"cannot evaluate {expression!r}: {error}") from None


def _precharge_pin(cell):
    if not cell.precharge:
        return None
    match = re.fullmatch(r"!\s*([A-Za-z_][A-Za-z0-9_]*)", cell.precharge.strip())
    if not match:
        raise ValueError(f"precharge {cell.precharge!r} is not of the form !PIN")
    return match.group(1)


def states(name):
    """Every input assignment the cell's legal expression allows."""
    cell = FUNCTIONS[name]
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, levels))
        if cell.legal and not evaluate(cell.legal, values):
            continue
        yield values


def _paired(legal):
    """Pins that the legal expression ties in exclusive pairs, (A ^ B): they switch as one."""
    pins = set()
    for left, right in re.findall(r"\(\s*([A-Za-z_]\w*)\s*\^\s*([A-Za-z_]\w*)\s*\)", legal or ""):
        pins.update((left, right))
    return pins


def arcs(name):
    """Arcs of one cell. A precharged cell's precharge pin raises the outputs whose function is true
    in evaluate and drops them again; its other inputs, but for exclusive pairs, may arrive after the
    precharge pin and then raise an output they are positive in."""
    cell = FUNCTIONS[name]
    clock = _precharge_pin(cell)
    found = []
    for output, expression in cell.outputs.items():
        found += _arcs_of(name, cell, clock, output, expression)

    # a data input counts only if no output falls or flips with it
    if clock:
        mixed = set()
        for output, expression in cell.outputs.items():
            for pin in cell.inputs:
                if pin != clock and not _rises_only(name, pin, expression):
                    mixed.add(pin)
        found = [arc for arc in found if not (arc.rise_only and arc.pin in mixed)]
    return found


def _rises_only(name, pin, expression):
    for values in states(name):
        if values[pin] == 0:
            high = dict(values, **{pin: 1})
            if evaluate(expression, high) < evaluate(expression, values):
                return False
    return True


def _arcs_of(name, cell, clock, output, expression):
    found = []
    pins = [clock] if clock else cell.inputs
    for pin in pins:
        arc = _arc(name, cell, clock, pin, output, expression, False)
        if arc:
            found.append(arc)
    if clock:
        for pin in cell.inputs:
            if pin == clock or pin in _paired(cell.legal):
                continue
            arc = _arc(name, cell, clock, pin, output, expression, True)
            if arc and arc.sense == "positive_unate":
                found.append(arc)
    return found


def _arc(name, cell, clock, pin, output, expression, rise_only):
    side = []
    senses = set()
    for values in states(name):
        if values[pin] != 0 or (rise_only and values[clock] != 1):
            continue
        high = dict(values, **{pin: 1})
        if clock is None and cell.legal and not evaluate(cell.legal, high):
            continue
        low_out = evaluate(expression, values)
        high_out = evaluate(expression, high)
        if low_out == high_out:
            continue
        senses.add("positive_unate" if high_out > low_out else "negative_unate")
        side.append(tuple((k, v) for k, v in values.items() if k != pin))
    if not side:
        return None
    if len(senses) != 1:
        if rise_only:
            return None
        raise ValueError(f"{name}: {pin} to {output} is not unate")
    return Arc(name, pin, output, senses.pop(), tuple(side), rise_only)
