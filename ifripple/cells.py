"""Function table of the library's cells: ports, logic, and how signoff drives them."""

from dataclasses import dataclass, field


@dataclass
class CellFunction:
    inputs: list
    outputs: dict                  # output -> Verilog expression of the inputs
    precharge: str = None          # Liberty-style condition under which the cell precharges
    legal: str = None              # allowed input states, for dual-rail pairs
    about: str = ""
    max_load: dict = field(default_factory=dict)   # output -> pF, where less than the table's last load
    supplies: list = field(default_factory=lambda: ["VGND", "VNB", "VPB", "VPWR"])

    # a precharged cell's inputs but its clock, each in one list: those that may rise in evaluate get
    # delay arcs from their rising edge; those that settle in precharge get setup and hold on the clock
    evaluate_inputs: list = field(default_factory=list)
    precharge_inputs: list = field(default_factory=list)


_X_TRUE = "((AT & BF) | (AF & BT))"
_X_FALSE = "((AT & BT) | (AF & BF))"

FUNCTIONS = {
    "ifr_carry": CellFunction(
        inputs=["AT", "AF", "BT", "BF", "CIT", "CIF", "PC", "ADD"],
        outputs={
            "COT": f"PC & (({_X_TRUE} & CIT) | ({_X_FALSE} & AT & ADD))",
            "COF": f"PC & (({_X_TRUE} & CIF) | ({_X_FALSE} & AF & ADD))",
            "XT": f"PC & {_X_TRUE}",
            "XF": f"PC & {_X_FALSE}",
            "ST": f"PC & (({_X_TRUE} & CIF) | ({_X_FALSE} & CIT))",
            "SF": f"PC & (({_X_TRUE} & CIT) | ({_X_FALSE} & CIF))",
        },
        precharge="!PC",
        legal="!(AT & AF) & !(BT & BF) & !(CIT & CIF)",
        about="dual-rail carry, X = A ^ B and sum; the carry-in rails are null unless ADD",
        max_load={"COT": 0.02, "COF": 0.02},    # Cells, Output loads
        evaluate_inputs=["AT", "AF", "BT", "BF", "CIT", "CIF", "ADD"],
    ),
    "ifr_mdslice": CellFunction(
        inputs=["PC", "LOG"],
        outputs={"MD": "PC & LOG"},
        precharge="!PC",
        evaluate_inputs=["LOG"],
        about="matched delay of the logical path; rises in evaluate when LOG is high",
    ),
    "ifr_instage": CellFunction(
        inputs=["D", "INV", "ZERO", "PC"],
        outputs={"T": "PC & ~ZERO & (D ^ INV)", "F": "PC & (ZERO | ~(D ^ INV))"},
        precharge="!PC",
        precharge_inputs=["D", "INV", "ZERO"],
        about="conditional inversion to dual rail; both rails low in precharge",
    ),
    "ifr_cdone": CellFunction(
        inputs=["CT", "CF"],
        outputs={"D": "CT | CF"},
        about="completion OR node of one carry rail pair",
    ),
}
