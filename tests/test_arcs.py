import pytest

from ifripple.cells import FUNCTIONS, CellFunction
from ifripple.char.arcs import HOLD, SETUP, arcs, check_declaration, constraints, evaluate, states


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
