"""Timing arcs and constraints of a cell from its function table: inputs, side states and senses."""

import itertools
import re
from dataclasses import dataclass

from ifripple.char.kit import function_of


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str                  # the related input
    output: str
    sense: str                # positive_unate or negative_unate
    states: tuple             # side states, each a tuple of (input, level) for the other inputs
    rise_only: bool = False   # a data input of a precharged cell: the output only rises by it
    edge: str = None          # a state-holding cell's arc: the pin's edge, rise or fall, that moves the
                              # output; its states hold the node's level too


@dataclass(frozen=True)
class Constraint:
    cell: str
    pin: str                  # the constrained input
    clock: str                # the precharge pin it is held against
    kind: str                 # setup_rising (before the clock rises) or hold_falling (after it falls)
    states: tuple             # side states of the other inputs but the clock, as in Arc


SETUP = "setup_rising"
HOLD = "hold_falling"


def evaluate(expression, values):
    """A Verilog-style expression of &, |, ^, ~ and ! over 0 and 1, and the constants 1'b0 and 1'b1."""
    text = re.sub(r"\b1'[bB]([01])\b", r" \1 ", expression)
    text = re.sub(r"[~!]", " not ", text)
    text = text.replace("&", " and ").replace("|", " or ").replace("^", " != ")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, dict(values))))
    except Exception as error:
        raise ValueError(f"cannot evaluate {expression!r}: {error}") from None


def clocks_of(name):
    """The precharge pins of a cell, the main clock first, from a precharge condition of the form
    !PIN or !PIN & !PIN; none for a static cell."""
    cell = function_of(name)
    if not cell.precharge:
        return []
    terms = [term.strip() for term in cell.precharge.split("&")]
    pins = [re.fullmatch(r"!\s*([A-Za-z_][A-Za-z0-9_]*)", term) for term in terms]
    if not all(pins):
        raise ValueError(f"{name}: precharge {cell.precharge!r} is not of the form !PIN or !PIN & !PIN")
    return [match.group(1) for match in pins]


def clock_of(name):
    """The main precharge pin of a cell, or None for a static cell."""
    clocks = clocks_of(name)
    return clocks[0] if clocks else None


def check_declaration(name):
    """A precharged cell puts each input but its clocks in exactly one of evaluate_inputs and
    precharge_inputs; a static cell in neither. A state-holding cell's node is no input, and never
    rises and falls at once."""
    cell = function_of(name)
    if cell.state:
        check_state(name)
    clocks = clocks_of(name)
    late, early = cell.evaluate_inputs, cell.precharge_inputs
    unknown = [pin for pin in late + early + clocks if pin not in cell.inputs]
    if unknown:
        raise ValueError(f"{name}: {', '.join(unknown)} declared but no input")
    if not clocks:
        if late or early:
            raise ValueError(f"{name}: a cell with no precharge has no evaluate or precharge inputs")
        return
    for clock in clocks:
        if clock in late + early:
            raise ValueError(f"{name}: the clock {clock} is declared as a data input")
    both = sorted(set(late) & set(early))
    if both:
        raise ValueError(f"{name}: {', '.join(both)} both in evaluate_inputs and precharge_inputs")
    missing = [pin for pin in cell.inputs if pin not in clocks and pin not in late + early]
    if missing:
        raise ValueError(f"{name}: {', '.join(missing)} in neither evaluate_inputs nor precharge_inputs")


def check_state(name):
    cell = function_of(name)
    node = cell.state.node
    if node in cell.inputs or node in cell.outputs:
        raise ValueError(f"{name}: the state node {node} is named as a port")
    if cell.precharge:
        raise ValueError(f"{name}: a state-holding cell with a precharge condition")
    for values in states(name):
        if evaluate(cell.state.rises, values) and evaluate(cell.state.falls, values):
            raise ValueError(f"{name}: {node} rises and falls at once, at {when_of(values.items())}")


def when_of(values):
    """A Liberty condition of (pin, level) pairs."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in values)


def next_level(name, values, level):
    """The node's level once it settles, from the inputs in values and its present level."""
    state = function_of(name).state
    if evaluate(state.rises, values):
        return 1
    if evaluate(state.falls, values):
        return 0
    return level


def held_states(name):
    """Every legal input assignment with each level its node can hold there: one where the inputs
    set or clear it, both elsewhere."""
    node = function_of(name).state.node
    for values in states(name):
        for level in (0, 1):
            if next_level(name, values, level) == level:
                yield dict(values, **{node: level})


def node_pin(name):
    """The output that shows a state-holding cell's node as it is, for conditions that name the node."""
    cell = function_of(name)
    for output, expression in cell.outputs.items():
        if expression.strip() == cell.state.node:
            return output
    raise ValueError(f"{name}: no output is the state node {cell.state.node} as it is")


def states(name):
    """Every input assignment the cell's legal expression allows."""
    cell = function_of(name)
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, levels))
        if cell.legal and not evaluate(cell.legal, values):
            continue
        yield values


def arcs(name):
    """Delay arcs of one cell. A precharged cell's clocks raise the outputs whose function is true in
    evaluate and drop them again; each of its evaluate inputs may arrive after the clock and then
    raise an output it is positive in, and nothing else."""
    check_declaration(name)
    cell = function_of(name)
    if cell.state:
        return _state_arcs(name)
    clock = clock_of(name)
    found = []
    for output, expression in cell.outputs.items():
        for pin in clocks_of(name) or cell.inputs:
            found += _arcs(name, cell, clock, pin, output, expression, False)
        for pin in cell.evaluate_inputs:
            found += _arcs(name, cell, clock, pin, output, expression, True)
    return found


def constraints(name):
    """Setup against the clock's rise and hold against its fall, for each precharge input, with the
    side states in which the input decides some output in evaluate."""
    check_declaration(name)
    cell = function_of(name)
    clock = clock_of(name)
    found = []
    for pin in cell.precharge_inputs:
        side = []
        for values in states(name):
            if values[pin] != 0 or values[clock] != 1:
                continue
            high = dict(values, **{pin: 1})
            if cell.legal and not evaluate(cell.legal, high):
                continue
            if any(evaluate(e, values) != evaluate(e, high) for e in cell.outputs.values()):
                side.append(tuple((k, v) for k, v in values.items() if k not in (pin, clock)))
        if not side:
            raise ValueError(f"{name}: precharge input {pin} decides no output in evaluate")
        for kind in (SETUP, HOLD):
            found.append(Constraint(name, pin, clock, kind, tuple(side)))
    return found


def output_edges(arc):
    """The output's edges that an arc times."""
    if arc.edge:
        return ("rise",) if (arc.edge == "rise") == (arc.sense == "positive_unate") else ("fall",)
    return ("rise",) if arc.rise_only else ("rise", "fall")


def condition(arc):
    """Liberty's when of a state-holding cell's arc: the inputs of its side states, any one of them."""
    node = function_of(arc.cell).state.node
    terms = sorted({when_of((pin, level) for pin, level in state if pin != node) for state in arc.states})
    return terms[0] if len(terms) == 1 else " | ".join(f"({term})" for term in terms)


def _state_arcs(name):
    """Arcs of a state-holding cell: for each edge of each input, the held states from which it moves
    an output, one arc for each edge that moves it."""
    cell = function_of(name)
    node = cell.state.node
    found = []
    for output, expression in cell.outputs.items():
        for pin in cell.inputs:
            for edge, old, new in (("rise", 0, 1), ("fall", 1, 0)):
                side = []
                senses = set()
                for values in held_states(name):
                    if values[pin] != old:
                        continue
                    moved = dict(values, **{pin: new})
                    if cell.legal and not evaluate(cell.legal, moved):
                        continue
                    moved[node] = next_level(name, moved, values[node])
                    before, after = evaluate(expression, values), evaluate(expression, moved)
                    if before == after:
                        continue
                    senses.add("positive_unate" if (after > before) == (new > old) else "negative_unate")
                    side.append(tuple((k, v) for k, v in values.items() if k != pin))
                if not side:
                    continue
                if len(senses) != 1:
                    raise ValueError(f"{name}: {pin} {edge} to {output} is not unate")
                found.append(Arc(name, pin, output, senses.pop(), tuple(side), edge=edge))
    return found


def _arcs(name, cell, clock, pin, output, expression, rise_only):
    """The pin's arcs into the output: one, or in a static cell an input that moves the output
    either way by the other inputs, two, one of each sense, each with its own side states, as
    sky130_fd_sc_hd's xor2 and mux2 have them."""
    side = {"positive_unate": [], "negative_unate": []}
    for values in states(name):
        if values[pin] != 0 or (rise_only and values[clock] != 1):
            continue
        high = dict(values, **{pin: 1})
        if cell.legal and not evaluate(cell.legal, high):
            continue
        low_out = evaluate(expression, values)
        high_out = evaluate(expression, high)
        if low_out == high_out:
            continue
        sense = "positive_unate" if high_out > low_out else "negative_unate"
        side[sense].append(tuple((k, v) for k, v in values.items() if k != pin))
    senses = [sense for sense, found in side.items() if found]
    if len(senses) > 1 and clock:
        raise ValueError(f"{name}: {pin} to {output} is not unate")
    if rise_only and senses and senses != ["positive_unate"]:
        raise ValueError(f"{name}: evaluate input {pin} lowers {output}; a domino output may only rise")
    return [Arc(name, pin, output, sense, tuple(side[sense]), rise_only) for sense in senses]
