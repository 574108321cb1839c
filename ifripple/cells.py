"""Function table of the library's cells: ports, logic, and how signoff drives them."""

from dataclasses import dataclass, field


@dataclass
class CellFunction:
    inputs: list
    outputs: dict                  # output -> Verilog expression of the inputs
    precharge: str = None          # Liberty-style condition under which the cell precharges
    legal: str = None              # allowed input states, for dual-rail pairs
    about: str = ""
    supplies: list = field(default_factory=lambda: ["VGND", "VNB", "VPB", "VPWR"])


FUNCTIONS = {
    "ifr_mdslice": CellFunction(
        inputs=["PC", "LOG"],
        outputs={"MD": "PC & LOG"},
        precharge="!PC",
        about="matched delay of the logical path; rises in evaluate when LOG is high",
    ),
    "ifr_instage": CellFunction(
        inputs=["D", "INV", "ZERO", "PC"],
        outputs={"T": "PC & ~ZERO & (D ^ INV)", "F": "PC & (ZERO | ~(D ^ INV))"},
        precharge="!PC",
        about="conditional inversion to dual rail; both rails low in precharge",
    ),
    "ifr_cdone": CellFunction(
        inputs=["CT", "CF"],
        outputs={"D": "CT | CF"},
        about="completion OR node of one carry rail pair",
    ),
}
