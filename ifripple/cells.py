"""Function table of the library's cells: ports, logic, and how signoff drives them."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class State:
    """A node that holds its level: it rises where rises is true, falls where falls is true, and holds
    where neither is. Output expressions read it by its name."""
    node: str
    rises: str
    falls: str


@dataclass
class CellFunction:
    inputs: list
    outputs: dict                  # output -> Verilog expression of the inputs
    precharge: str = None          # Liberty-style condition under which the cell precharges
    legal: str = None              # allowed input states, for dual-rail pairs
    about: str = ""
    max_load: dict = field(default_factory=dict)   # output -> pF, where less than the table's last load
    loads: tuple = None            # the cell's own load grid, pF, where it drives past the library's
    supplies: list = field(default_factory=lambda: ["VGND", "VNB", "VPB", "VPWR"])
    state: State = None            # a state-holding cell's node
    dont_use: bool = False         # a static cell a synthesis tool must never pick; precharged cells never are

    # a precharged cell's inputs but its clock, each in one list: those that may rise in evaluate get
    # delay arcs from their rising edge; those that settle in precharge get setup and hold on the clock
    evaluate_inputs: list = field(default_factory=list)
    precharge_inputs: list = field(default_factory=list)


_X_TRUE = "((AT & BF) | (AF & BT))"
_X_FALSE = "((AT & BT) | (AF & BF))"

FUNCTIONS = {
    "ifr_carry": CellFunction(
        inputs=["AT", "AF", "BT", "BF", "CIT", "CIF", "PC", "PCA"],
        outputs={
            "XT": f"PC & {_X_TRUE}",
            "XF": f"PC & {_X_FALSE}",
            "COT": f"PCA & ((AT & BT) | ({_X_TRUE} & CIT))",
            "COF": f"PCA & ((AF & BF) | ({_X_TRUE} & CIF))",
            "S": f"PC & (({_X_TRUE} & CIF) | ({_X_FALSE} & CIT))",
        },
        precharge="!PC & !PCA",
        legal="!(AT & AF) & !(BT & BF) & !(CIT & CIF) & (PC | !PCA)",
        about="dual-rail carry: X = A ^ B and the sum on PC, the carry pair on PCA (high only in adds)",
        max_load={"COT": 0.02, "COF": 0.02},    # Cells, Output loads
        evaluate_inputs=["AT", "AF", "BT", "BF", "CIT", "CIF"],
    ),
    "ifr_mdslice": CellFunction(
        inputs=["PC", "LOG"],
        outputs={"MD": "PC & LOG"},
        precharge="!PC",
        evaluate_inputs=["LOG"],
        about="matched delay of the logical path; rises in evaluate when LOG is high",
    ),
    "ifr_instage": CellFunction(
        inputs=["D", "POS", "NEG", "ZERO", "PC"],
        outputs={"T": "PC & ((D & POS) | (~D & NEG))", "F": "PC & ((~D & POS) | (D & NEG) | ZERO)"},
        precharge="!PC",
        legal="!(POS & NEG) & !(POS & ZERO) & !(NEG & ZERO)",
        evaluate_inputs=["POS", "NEG", "ZERO"],
        precharge_inputs=["D"],
        about="operand to dual rail: as is, inverted or zero, by the one-hot POS, NEG, ZERO",
    ),
    "ifr_logic": CellFunction(
        inputs=["AT", "BT", "XT", "FAND", "FOR", "FXOR", "PC"],
        outputs={"L": "PC & ((FAND & AT & BT) | (FOR & (AT | BT)) | (FXOR & XT))"},
        precharge="!PC",
        legal="!(FAND & FOR) & !(FAND & FXOR) & !(FOR & FXOR)",
        about="logical result on one rail; FAND, FOR and FXOR are one-hot or all low",
        evaluate_inputs=["AT", "BT", "XT", "FAND", "FOR", "FXOR"],
    ),
    "ifr_outmux": CellFunction(
        inputs=["S", "L"],
        outputs={"Y": "S | L"},
        about="result select and output driver: the sum in add, the logical result otherwise",
        max_load={"Y": 0.05},                   # Cells, Output loads
    ),
    "ifr_cdone": CellFunction(
        inputs=["CT", "CF"],
        outputs={"D": "CT | CF"},
        about="completion OR node of one carry rail pair",
    ),
    "ifr_pcbuf": CellFunction(
        inputs=["REQ", "ADD"],
        outputs={"PC": "REQ", "PCA": "REQ & ADD"},
        dont_use=True,
        about="precharge buffer: PC for every slice, and PCA, high only in adds, for the carry pairs",
        max_load={"PC": 0.1745, "PCA": 0.0590},  # python -m ifripple.bench.pcbuf, loads of nine slices
        loads=(0.005, 0.015, 0.04, 0.08, 0.2),
    ),
    "ifr_donesel": CellFunction(
        inputs=["TREE", "MD"],
        outputs={"DONE": "TREE | MD"},
        dont_use=True,
        about="done select: the completion tree or the matched delay, each edge delayed by a chain of its own",
    ),
    "ifr_ctree": CellFunction(
        inputs=["D0", "D1", "D2", "D3"],
        outputs={"Z": "IQ"},
        state=State("IQ", rises="D0 & D1 & D2 & D3", falls="~D0 & ~D1 & ~D2 & ~D3"),
        dont_use=True,
        about="C-element node of the completion tree: Z rises when every input is high, falls when every "
              "input is low, and holds otherwise",
    ),
    "ifr_inv_1": CellFunction(inputs=["A"], outputs={"Y": "~A"}, about="inverter, drive strength 1"),
    "ifr_inv_2": CellFunction(inputs=["A"], outputs={"Y": "~A"}, about="inverter, drive strength 2"),
    "ifr_inv_4": CellFunction(inputs=["A"], outputs={"Y": "~A"}, about="inverter, drive strength 4"),
    "ifr_buf_1": CellFunction(inputs=["A"], outputs={"Y": "A"}, about="buffer, drive strength 1"),
    "ifr_buf_2": CellFunction(inputs=["A"], outputs={"Y": "A"}, about="buffer, drive strength 2"),
    "ifr_buf_4": CellFunction(inputs=["A"], outputs={"Y": "A"}, about="buffer, drive strength 4"),
    "ifr_nand2_1": CellFunction(inputs=["A", "B"], outputs={"Y": "~(A & B)"}, about="two-input NAND, drive 1"),
    "ifr_nor2_1": CellFunction(inputs=["A", "B"], outputs={"Y": "~(A | B)"}, about="two-input NOR, drive 1"),
    "ifr_nand3_1": CellFunction(inputs=["A", "B", "C"], outputs={"Y": "~(A & B & C)"},
                                about="three-input NAND, drive 1"),
    "ifr_nor3_1": CellFunction(inputs=["A", "B", "C"], outputs={"Y": "~(A | B | C)"},
                               about="three-input NOR, drive 1"),
    "ifr_aoi21_1": CellFunction(inputs=["A1", "A2", "B1"], outputs={"Y": "~((A1 & A2) | B1)"},
                                about="AND-OR-invert, two inputs ANDed and one, drive 1"),
    "ifr_oai21_1": CellFunction(inputs=["A1", "A2", "B1"], outputs={"Y": "~((A1 | A2) & B1)"},
                                about="OR-AND-invert, two inputs ORed and one, drive 1"),
    "ifr_tie": CellFunction(
        inputs=[],
        outputs={"HI": "1'b1", "LO": "1'b0"},
        about="tie cell: HI high and LO low, each through a transistor whose gate is held, never a rail",
    ),
}
