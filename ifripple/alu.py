"""The ALU's function: Table 1 of the Garside paper, the decoder's control words, and the result."""

from dataclasses import dataclass

# the operand inputs and the function of each opcode (Table 1); carry-in 'CIN' is the macro's input
TRUE, COMPLEMENT, ZERO = "true", "complement", "zero"
AND, XOR, OR, ADD = "AND", "XOR", "OR", "add"


@dataclass(frozen=True)
class Operation:
    opcode: int
    mnemonic: str
    a: str
    b: str
    function: str
    carry_in: object = None     # 0, 1 or "CIN" for add; None for a logical function


OPERATIONS = (
    Operation(0x0, "AND", TRUE, TRUE, AND),
    Operation(0x1, "EOR", TRUE, TRUE, XOR),
    Operation(0x2, "SUB", TRUE, COMPLEMENT, ADD, 1),
    Operation(0x3, "RSB", COMPLEMENT, TRUE, ADD, 1),
    Operation(0x4, "ADD", TRUE, TRUE, ADD, 0),
    Operation(0x5, "ADC", TRUE, TRUE, ADD, "CIN"),
    Operation(0x6, "SBC", TRUE, COMPLEMENT, ADD, "CIN"),
    Operation(0x7, "RSC", COMPLEMENT, TRUE, ADD, "CIN"),
    Operation(0x8, "TST", TRUE, TRUE, AND),
    Operation(0x9, "TEQ", TRUE, TRUE, XOR),
    Operation(0xA, "CMP", TRUE, COMPLEMENT, ADD, 1),
    Operation(0xB, "CMN", TRUE, TRUE, ADD, 0),
    Operation(0xC, "ORR", TRUE, TRUE, OR),
    Operation(0xD, "MOV", ZERO, TRUE, OR),
    Operation(0xE, "BIC", TRUE, COMPLEMENT, AND),
    Operation(0xF, "MVN", ZERO, COMPLEMENT, OR),
)

# the decoder's outputs (ifr_opdec), in port order
CONTROLS = ("APOS", "ANEG", "AZERO", "BPOS", "BNEG", "ADD", "LOG", "FAND", "FOR", "FXOR", "CSEL")


def operation(opcode):
    if not 0 <= opcode < len(OPERATIONS):
        raise ValueError(f"opcode {opcode} is not 0 to 15")
    return OPERATIONS[opcode]


def controls(opcode, cin):
    """The decoder's outputs for an opcode and the macro's carry-in, as 0 and 1."""
    if cin not in (0, 1):
        raise ValueError(f"carry-in {cin!r} is not 0 or 1")
    op = operation(opcode)
    add = op.function == ADD
    carry = (cin if op.carry_in == "CIN" else op.carry_in) if add else 0
    return {
        "APOS": int(op.a == TRUE), "ANEG": int(op.a == COMPLEMENT), "AZERO": int(op.a == ZERO),
        "BPOS": int(op.b == TRUE), "BNEG": int(op.b == COMPLEMENT),
        "ADD": int(add), "LOG": int(not add),
        "FAND": int(op.function == AND), "FOR": int(op.function == OR), "FXOR": int(op.function == XOR),
        "CSEL": carry,
    }


def words():
    """The distinct datapath control words over all opcodes and carry-ins, each with the first
    (opcode, carry-in) that gives it."""
    found = {}
    for opcode in range(len(OPERATIONS)):
        for cin in (0, 1):
            word = tuple(controls(opcode, cin)[name] for name in CONTROLS if name != "LOG")
            found.setdefault(word, (opcode, cin))
    return found


def reference(opcode, a, b, cin, bits):
    """(result, carry-out) of one operation on bits-wide operands; the carry-out is None for a logical
    operation, where neither carry rail fires."""
    mask = (1 << bits) - 1
    for name, value in (("a", a), ("b", b)):
        if not 0 <= value <= mask:
            raise ValueError(f"operand {name} = {value} does not fit {bits} bits")
    control = controls(opcode, cin)
    x = a if control["APOS"] else (~a & mask if control["ANEG"] else 0)
    y = b if control["BPOS"] else ~b & mask
    if control["ADD"]:
        total = x + y + control["CSEL"]
        return total & mask, total >> bits
    if control["FAND"]:
        return x & y, None
    if control["FOR"]:
        return x | y, None
    return x ^ y, None
