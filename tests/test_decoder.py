import itertools

import pytest

from ifripple import alu
from ifripple.cells import FUNCTIONS
from ifripple.char.arcs import evaluate

DECODER = FUNCTIONS["ifr_opdec"]


def mismatches(outputs):
    """(opcode, carry-in, output) of every state in which an expression differs from alu.controls;
    an output with no expression differs in all 32."""
    found = []
    for opcode, cin in itertools.product(range(16), (0, 1)):
        levels = {f"OP{bit}": (opcode >> bit) & 1 for bit in range(4)}
        levels["CIN"] = cin
        for name, wanted in alu.controls(opcode, cin).items():
            if name not in outputs or evaluate(outputs[name], levels) != wanted:
                found.append((opcode, cin, name))
    return found


def test_ports_follow_the_controls():
    assert DECODER.inputs == ["OP0", "OP1", "OP2", "OP3", "CIN"]
    assert list(DECODER.outputs) == list(alu.CONTROLS)


def test_every_state_as_the_reference():
    assert mismatches(DECODER.outputs) == []


def test_swapped_complements_are_seen():
    swapped = dict(DECODER.outputs, ANEG=DECODER.outputs["BNEG"], BNEG=DECODER.outputs["ANEG"])
    found = mismatches(swapped)
    assert (0x2, 0, "ANEG") in found and (0x3, 1, "BNEG") in found


def test_missing_output_is_seen():
    outputs = dict(DECODER.outputs)
    del outputs["CSEL"]
    assert len([item for item in mismatches(outputs) if item[2] == "CSEL"]) == 32


def test_garbled_expression_fails():
    with pytest.raises(ValueError, match="cannot evaluate"):
        mismatches(dict(DECODER.outputs, FOR="OP3 & & OP2"))


def test_stated_loads_are_the_decoder_outputs():
    assert set(DECODER.max_load) == set(DECODER.outputs)
    assert all(0.02 <= load <= 0.06 for load in DECODER.max_load.values())
