import pytest

from ifripple.cells import FUNCTIONS, CellFunction, State
from ifripple.char.arcs import (HOLD, SETUP, arcs, check_declaration, condition, constraints, evaluate, held_states,
                                node_pin, output_edges, states)


def domino(**changes):
    """A dual-rail AND with a select that settles in precharge: Y = S & A & B on rails."""
    entry = dict(
        inputs=["AT", "AF", "BT", "BF", "S", "PC"],
        outputs={"YT": "PC & S & AT & BT", "YF": "PC & S & (AF | BF)"},
        precharge="!PC",
        legal="!(AT & AF) & !(BT & BF)",
        evaluate_inputs=["AT", "AF", "BT", "BF"],
        precharge_inputs=["S"],
    )
    entry.update(changes)
    return CellFunction(**entry)


@pytest.fixture
def cell(monkeypatch):
    def add(**changes):
        monkeypatch.setitem(FUNCTIONS, "test_domino", domino(**changes))
        return "test_domino"
    return add


# declarations

def test_every_input_declared_once(cell):
    check_declaration(cell())


def test_undeclared_input_fails(cell):
    with pytest.raises(ValueError, match="S in neither"):
        check_declaration(cell(precharge_inputs=[]))


def test_input_in_both_lists_fails(cell):
    with pytest.raises(ValueError, match="both in"):
        check_declaration(cell(precharge_inputs=["S", "AT"]))


def test_clock_declared_as_data_fails(cell):
    with pytest.raises(ValueError, match="clock PC"):
        check_declaration(cell(precharge_inputs=["S", "PC"]))


def test_unknown_input_declared_fails(cell):
    with pytest.raises(ValueError, match="NOPE declared but no input"):
        check_declaration(cell(precharge_inputs=["S", "NOPE"]))


def test_static_cell_with_declared_inputs_fails(cell):
    with pytest.raises(ValueError, match="no precharge"):
        check_declaration(cell(precharge=None))


def test_garbled_precharge_fails(cell):
    with pytest.raises(ValueError, match="not of the form"):
        check_declaration(cell(precharge="PC &"))


def test_every_library_cell_is_declared():
    for name in FUNCTIONS:
        check_declaration(name)


# arcs

def test_clock_and_evaluate_inputs_give_the_arcs(cell):
    found = {(a.pin, a.output, a.rise_only) for a in arcs(cell())}
    assert ("PC", "YT", False) in found and ("PC", "YF", False) in found
    assert {(pin, output) for pin, output, late in found if late} == {
        ("AT", "YT"), ("BT", "YT"), ("AF", "YF"), ("BF", "YF")}
    assert not any(pin == "S" for pin, _, _ in found)


def test_evaluate_arc_states_keep_the_clock_high(cell):
    for arc in arcs(cell()):
        if arc.rise_only:
            assert all(dict(state)["PC"] == 1 for state in arc.states)


def test_evaluate_input_that_lowers_an_output_fails(cell):
    name = cell(outputs={"YT": "PC & S & AT & BT", "YF": "PC & S & ~AT"}, legal=None)
    with pytest.raises(ValueError, match="may only rise"):
        arcs(name)



# constants

@pytest.mark.parametrize("expression, value", [("1'b1", 1), ("1'b0", 0), ("~1'b0", 1), ("A & 1'b1", 1),
                                               ("A & 1'B0", 0), ("A | 1'b0", 1)])
def test_constants_evaluate(expression, value):
    assert evaluate(expression, {"A": 1}) == value


def test_constant_outputs_have_one_state_and_no_arcs(monkeypatch):
    monkeypatch.setitem(FUNCTIONS, "test_tie", CellFunction(inputs=[], outputs={"HI": "1'b1", "LO": "1'b0"}))
    assert list(states("test_tie")) == [{}]
    assert arcs("test_tie") == []
    assert [evaluate(e, {}) for e in FUNCTIONS["test_tie"].outputs.values()] == [1, 0]


# constraints

def test_precharge_input_gets_setup_and_hold(cell):
    found = constraints(cell())
    assert {(c.pin, c.clock, c.kind) for c in found} == {("S", "PC", SETUP), ("S", "PC", HOLD)}


def test_constraint_states_are_those_where_the_input_decides(cell):
    setup = next(c for c in constraints(cell()) if c.kind == SETUP)
    states = [dict(state) for state in setup.states]
    assert states and all("PC" not in state and "S" not in state for state in states)

    # with both operand rails null, S decides nothing
    assert not any(all(state[pin] == 0 for pin in ("AT", "AF", "BT", "BF")) for state in states)


def test_precharge_input_that_decides_nothing_fails(cell):
    with pytest.raises(ValueError, match="decides no output"):
        constraints(cell(outputs={"YT": "PC & AT & BT", "YF": "PC & (AF | BF)"}))


def test_second_clock_gets_both_edges(cell):
    name = cell(inputs=["AT", "AF", "BT", "BF", "S", "PC", "PCA"],
                outputs={"YT": "PC & S & AT & BT", "YF": "PCA & S & (AF | BF)"},
                precharge="!PC & !PCA", legal="!(AT & AF) & !(BT & BF) & (PC | !PCA)")
    found = {(a.pin, a.output, a.rise_only) for a in arcs(name)}
    assert ("PCA", "YF", False) in found and ("PC", "YT", False) in found
    assert ("PC", "YF", False) not in found
    with pytest.raises(ValueError, match="clock PCA"):
        check_declaration(cell(precharge="!PC & !PCA", inputs=["AT", "AF", "BT", "BF", "S", "PC", "PCA"],
                               evaluate_inputs=["AT", "AF", "BT", "BF", "PCA"]))


# state-holding cells

def celement(**changes):
    """A two-input C-element: Y rises when A and B are high, falls when both are low."""
    entry = dict(inputs=["A", "B"], outputs={"Y": "IQ"}, state=State("IQ", rises="A & B", falls="~A & ~B"))
    entry.update(changes)
    return CellFunction(**entry)


@pytest.fixture
def state_cell(monkeypatch):
    def add(**changes):
        monkeypatch.setitem(FUNCTIONS, "test_celement", celement(**changes))
        return "test_celement"
    return add


def test_held_states_keep_both_levels_where_the_inputs_differ(state_cell):
    found = sorted(tuple(sorted(s.items())) for s in held_states(state_cell()))
    assert found == [(("A", 0), ("B", 0), ("IQ", 0)),
                     (("A", 0), ("B", 1), ("IQ", 0)), (("A", 0), ("B", 1), ("IQ", 1)),
                     (("A", 1), ("B", 0), ("IQ", 0)), (("A", 1), ("B", 0), ("IQ", 1)),
                     (("A", 1), ("B", 1), ("IQ", 1))]


def test_state_arcs_come_from_the_states_each_edge_moves(state_cell):
    found = {(a.pin, a.edge, output_edges(a), a.sense, a.states) for a in arcs(state_cell())}
    assert found == {
        ("A", "rise", ("rise",), "positive_unate", ((("B", 1), ("IQ", 0)),)),
        ("A", "fall", ("fall",), "positive_unate", ((("B", 0), ("IQ", 1)),)),
        ("B", "rise", ("rise",), "positive_unate", ((("A", 1), ("IQ", 0)),)),
        ("B", "fall", ("fall",), "positive_unate", ((("A", 0), ("IQ", 1)),))}
    assert [condition(a) for a in arcs(state_cell())] == ["B", "!B", "A", "!A"]


def test_inverted_state_output_is_negative_unate(state_cell):
    name = state_cell(outputs={"Y": "IQ", "YN": "~IQ"})
    found = {(a.output, a.pin, a.edge): output_edges(a) + (a.sense,) for a in arcs(name)}
    assert found[("YN", "A", "rise")] == ("fall", "negative_unate")
    assert found[("YN", "A", "fall")] == ("rise", "negative_unate")
    assert node_pin(name) == "Y"


def test_condition_of_several_side_states_is_their_sum(state_cell):
    name = state_cell(inputs=["A", "B", "C"], state=State("IQ", rises="A & (B | C)", falls="~A"))
    arc = next(a for a in arcs(name) if a.pin == "A" and a.edge == "rise")
    assert condition(arc) == "(!B & C) | (B & !C) | (B & C)"


def test_ctree_arcs_are_each_input_with_the_others_at_its_new_level():
    found = {(a.pin, a.edge): condition(a) for a in arcs("ifr_ctree")}
    assert found == {("D0", "rise"): "D1 & D2 & D3", ("D0", "fall"): "!D1 & !D2 & !D3",
                     ("D1", "rise"): "D0 & D2 & D3", ("D1", "fall"): "!D0 & !D2 & !D3",
                     ("D2", "rise"): "D0 & D1 & D3", ("D2", "fall"): "!D0 & !D1 & !D3",
                     ("D3", "rise"): "D0 & D1 & D2", ("D3", "fall"): "!D0 & !D1 & !D2"}


def test_node_that_rises_and_falls_at_once_fails(state_cell):
    with pytest.raises(ValueError, match="rises and falls at once, at A & !B"):
        arcs(state_cell(state=State("IQ", rises="A", falls="~B")))


def test_node_named_as_a_port_fails(state_cell):
    with pytest.raises(ValueError, match="state node A is named as a port"):
        check_declaration(state_cell(state=State("A", rises="A & B", falls="~A & ~B")))


def test_state_cell_with_a_precharge_fails(state_cell):
    with pytest.raises(ValueError, match="state-holding cell with a precharge"):
        check_declaration(state_cell(precharge="!A"))


def test_garbled_state_expression_fails(state_cell):
    with pytest.raises(ValueError, match="cannot evaluate"):
        arcs(state_cell(state=State("IQ", rises="A &", falls="~A & ~B")))


def test_no_output_that_shows_the_node_fails(state_cell):
    with pytest.raises(ValueError, match="no output is the state node IQ"):
        node_pin(state_cell(outputs={"Y": "~IQ"}))


# inputs that move an output either way

@pytest.fixture
def mux(monkeypatch):
    monkeypatch.setitem(FUNCTIONS, "test_mux", CellFunction(inputs=["A0", "A1", "S"],
                                                            outputs={"X": "(A0 & ~S) | (A1 & S)"}))
    return "test_mux"


def test_static_binate_input_gives_an_arc_of_each_sense(mux):
    found = [arc for arc in arcs(mux) if arc.pin == "S"]
    assert [arc.sense for arc in found] == ["positive_unate", "negative_unate"]
    rising, falling = ({tuple(sorted(state)) for state in arc.states} for arc in found)
    assert rising == {(("A0", 0), ("A1", 1))}
    assert falling == {(("A0", 1), ("A1", 0))}


def test_unate_inputs_of_a_mux_keep_one_arc(mux):
    assert [(arc.pin, arc.sense) for arc in arcs(mux) if arc.pin != "S"] == [
        ("A0", "positive_unate"), ("A1", "positive_unate")]


def test_binate_clock_of_a_precharged_cell_fails(cell):
    with pytest.raises(ValueError, match="not unate"):
        arcs(cell(outputs={"YT": "PC & S & AT & BT", "YF": "(PC & S & (AF | BF)) | (~PC & AT)"}))
