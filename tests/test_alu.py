import itertools

import pytest

from ifripple import alu

# Table 1 of the Garside paper, typed from the paper: opcode, mnemonic, A input, B input, function, and
# the carry-in of section 5 of the architecture (1 for SUB, RSB, CMP; CIN for ADC, SBC, RSC; 0 for ADD
# and CMN; none for logical functions)
TABLE_1 = """
0 AND true       true       AND -
1 EOR true       true       XOR -
2 SUB true       complement add 1
3 RSB complement true       add 1
4 ADD true       true       add 0
5 ADC true       true       add CIN
6 SBC true       complement add CIN
7 RSC complement true       add CIN
8 TST true       true       AND -
9 TEQ true       true       XOR -
A CMP true       complement add 1
B CMN true       true       add 0
C ORR true       true       OR  -
D MOV zero       true       OR  -
E BIC true       complement AND -
F MVN zero       complement OR  -
"""


def rows():
    for line in TABLE_1.strip().splitlines():
        opcode, mnemonic, a, b, function, carry = line.split()
        yield int(opcode, 16), mnemonic, a, b, function, {"-": None, "0": 0, "1": 1}.get(carry, carry)


@pytest.mark.parametrize("opcode, mnemonic, a, b, function, carry", list(rows()))
def test_every_opcode_as_table_1(opcode, mnemonic, a, b, function, carry):
    assert alu.operation(opcode) == alu.Operation(opcode, mnemonic, a, b, function, carry)


def test_sixteen_rows():
    assert len(list(rows())) == 16 == len(alu.OPERATIONS)


@pytest.mark.parametrize("opcode", [-1, 16])
def test_opcode_just_outside_fails(opcode):
    with pytest.raises(ValueError):
        alu.operation(opcode)


def test_carry_in_other_than_a_bit_fails():
    with pytest.raises(ValueError):
        alu.controls(5, 2)


def test_controls_are_one_hot():
    for opcode, cin in itertools.product(range(16), (0, 1)):
        c = alu.controls(opcode, cin)
        assert c["APOS"] + c["ANEG"] + c["AZERO"] == 1
        assert c["BPOS"] + c["BNEG"] == 1
        assert c["ADD"] + c["LOG"] == 1
        assert c["FAND"] + c["FOR"] + c["FXOR"] == c["LOG"]
        assert c["CSEL"] in (0, 1) and (c["CSEL"] == 0 or c["ADD"])


def test_twelve_datapath_words():
    # architecture, section 7: six logical words and six adds by (A complemented, B complemented, carry-in)
    found = alu.words()
    assert len(found) == 12
    names = [name for name in alu.CONTROLS if name != "LOG"]
    words = [dict(zip(names, word)) for word in found]
    adds = {(w["ANEG"], w["BNEG"], w["CSEL"]) for w in words if w["ADD"]}
    assert adds == {(0, 0, 0), (0, 0, 1), (0, 1, 1), (0, 1, 0), (1, 0, 1), (1, 0, 0)}


# the result, against arithmetic written out here

@pytest.mark.parametrize("a, b, cin", [(0b1011, 0b0110, 0), (0b1111, 0b0001, 1), (0, 0, 1), (0b1000, 0b1000, 0)])
def test_reference_on_four_bits(a, b, cin):
    mask = 0xF
    expected = {
        0x0: (a & b, None), 0x1: (a ^ b, None),
        0x2: ((a - b) & mask, int(a + (~b & mask) + 1 > mask)),
        0x3: ((b - a) & mask, int(b + (~a & mask) + 1 > mask)),
        0x4: ((a + b) & mask, int(a + b > mask)),
        0x5: ((a + b + cin) & mask, int(a + b + cin > mask)),
        0x6: ((a + (~b & mask) + cin) & mask, int(a + (~b & mask) + cin > mask)),
        0x7: (((~a & mask) + b + cin) & mask, int((~a & mask) + b + cin > mask)),
        0xC: (a | b, None), 0xD: (b, None), 0xE: (a & ~b & mask, None), 0xF: (~b & mask, None),
    }
    for opcode, result in expected.items():
        assert alu.reference(opcode, a, b, cin, 4) == result, alu.operation(opcode).mnemonic
    for twin, of in ((0x8, 0x0), (0x9, 0x1), (0xA, 0x2), (0xB, 0x4)):
        assert alu.reference(twin, a, b, cin, 4) == alu.reference(of, a, b, cin, 4)


def test_subtract_borrows_as_arm():
    # SUB 3 - 5 on 4 bits: 14, carry-out 0 (a borrow); SUB 5 - 3: 2, carry-out 1
    assert alu.reference(0x2, 3, 5, 0, 4) == (14, 0)
    assert alu.reference(0x2, 5, 3, 0, 4) == (2, 1)


def test_operand_just_too_wide_fails():
    with pytest.raises(ValueError):
        alu.reference(0x4, 16, 0, 0, 4)
    assert alu.reference(0x4, 15, 0, 0, 4) == (15, 0)
