import hdl21 as h

from .devices import nfet, pfet


@h.module
class ifr_tap:
    VGND, VPWR = h.Inouts(2)


def filler(name: str) -> h.Module:
    module = h.Module(name=name)
    module.VGND = h.Inout()
    module.VNB = h.Inout()
    module.VPB = h.Inout()
    module.VPWR = h.Inout()
    return module


ifr_fill_1 = filler("ifr_fill_1")
ifr_fill_2 = filler("ifr_fill_2")
ifr_fill_4 = filler("ifr_fill_4")
ifr_fill_8 = filler("ifr_fill_8")


@h.module
class ifr_cdone:
    CT, CF = h.Inputs(2)
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    D = h.Output()

    nor = h.Signal()
    stack = h.Signal()

    # NOR of the rails
    nor_nfet_ct = nfet(0.36)(d=nor, g=CT, s=VGND, b=VNB)
    nor_nfet_cf = nfet(0.36)(d=nor, g=CF, s=VGND, b=VNB)
    nor_pfet_ct = pfet(0.84)(d=stack, g=CT, s=VPWR, b=VPB)
    nor_pfet_cf = pfet(0.84)(d=nor, g=CF, s=stack, b=VPB)

    # Output inverter
    inverter_nfet = nfet(0.36)(d=D, g=nor, s=VGND, b=VNB)
    inverter_pfet = pfet(0.84)(d=D, g=nor, s=VPWR, b=VPB)


# Keeper length: every stack still evaluates at ss, 1.60 V, 100 C and 125 C (reports/cells.md).
KEEPER_LENGTH = 0.7


def domino_rail(module, dynamic, output, branches, prefix):
    """A footed domino rail: precharge, keeper and output inverter on the dynamic node, and nfet
    branches, each a list of gate nets from the dynamic node down, ending on its own PC foot."""
    m = module
    node = getattr(m, dynamic)
    out = getattr(m, output)
    m.add(pfet(0.42)(d=node, g=m.PC, s=m.VPWR, b=m.VPB), name=f"{prefix}_precharge")
    m.add(pfet(0.42, KEEPER_LENGTH, keeper=True)(d=node, g=out, s=m.VPWR, b=m.VPB), name=f"{prefix}_keeper")
    m.add(nfet(0.42)(d=out, g=node, s=m.VGND, b=m.VNB), name=f"{prefix}_out_nfet")
    m.add(pfet(0.42)(d=out, g=node, s=m.VPWR, b=m.VPB), name=f"{prefix}_out_pfet")
    for number, gates in enumerate(branches, start=1):
        upper = node
        for depth, gate in enumerate(gates + ["PC"], start=1):
            last = depth == len(gates) + 1
            lower = m.VGND if last else m.add(h.Signal(name=f"{prefix}_{number}_{depth}"))
            m.add(nfet(0.42)(d=upper, g=getattr(m, gate), s=lower, b=m.VNB),
                  name=f"{prefix}_{number}_{depth}_{gate.lower()}")
            upper = lower


@h.module
class ifr_instage:
    D, INV, ZERO, PC = h.Inputs(4)
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    T, F = h.Outputs(2)

    DN, INVN, X, XN, ZN = h.Signals(5)
    X_T, X_F = h.Signals(2)

    # Input inverters
    d_nfet = nfet(0.42)(d=DN, g=D, s=VGND, b=VNB)
    d_pfet = pfet(0.42)(d=DN, g=D, s=VPWR, b=VPB)
    inv_nfet = nfet(0.42)(d=INVN, g=INV, s=VGND, b=VNB)
    inv_pfet = pfet(0.42)(d=INVN, g=INV, s=VPWR, b=VPB)

    # X = D ^ INV, a transmission-gate mux of D and DN
    pass_d_nfet = nfet(0.42)(d=X, g=INVN, s=D, b=VNB)
    pass_d_pfet = pfet(0.42)(d=X, g=INV, s=D, b=VPB)
    pass_dn_nfet = nfet(0.42)(d=X, g=INV, s=DN, b=VNB)
    pass_dn_pfet = pfet(0.42)(d=X, g=INVN, s=DN, b=VPB)

    # XN and ZN
    x_nfet = nfet(0.42)(d=XN, g=X, s=VGND, b=VNB)
    x_pfet = pfet(0.42)(d=XN, g=X, s=VPWR, b=VPB)
    zero_nfet = nfet(0.42)(d=ZN, g=ZERO, s=VGND, b=VNB)
    zero_pfet = pfet(0.42)(d=ZN, g=ZERO, s=VPWR, b=VPB)


# True rail: X_T falls when ZN & X; false rail: ZERO or XN, each branch on its own foot
domino_rail(ifr_instage, "X_T", "T", [["ZN", "X"]], "t")
domino_rail(ifr_instage, "X_F", "F", [["ZERO"], ["XN"]], "f")


def carry() -> h.Module:
    """Dual-rail carry, X and sum: six rails, each two branches on their own feet."""
    m = h.Module(name="ifr_carry")
    for name in ("AT", "AF", "BT", "BF", "CIT", "CIF", "PC", "ADD"):
        setattr(m, name, h.Input())
    for name in ("VGND", "VNB", "VPB", "VPWR"):
        setattr(m, name, h.Inout())
    for name in ("COT", "COF", "XT", "XF", "ST", "SF"):
        setattr(m, name, h.Output())
    for name in ("X_XT", "X_XF", "X_COT", "X_COF", "X_ST", "X_SF"):
        setattr(m, name, h.Signal())

    # X = A ^ B
    domino_rail(m, "X_XT", "XT", [["AF", "BT"], ["AT", "BF"]], "xt")
    domino_rail(m, "X_XF", "XF", [["AF", "BF"], ["AT", "BT"]], "xf")

    # carry: propagate under XT, generate and kill under XF and ADD
    domino_rail(m, "X_COT", "COT", [["XT", "CIT"], ["XF", "AT", "ADD"]], "cot")
    domino_rail(m, "X_COF", "COF", [["XF", "AF", "ADD"], ["XT", "CIF"]], "cof")

    # sum
    domino_rail(m, "X_ST", "ST", [["XT", "CIF"], ["XF", "CIT"]], "st")
    domino_rail(m, "X_SF", "SF", [["XT", "CIT"], ["XF", "CIF"]], "sf")
    return m


ifr_carry = carry()


# Delay stages of the matched-delay slice; the stick diagram's param k is the same.
MDSLICE_STAGES = 2


def mdslice(stages=MDSLICE_STAGES) -> h.Module:
    """The logical path's matched delay: two domino stages, a NAND and driver, and buffers."""
    module = h.Module(name="ifr_mdslice")
    module.PC = h.Input()
    module.LOG = h.Input()
    for name in ("VGND", "VNB", "VPB", "VPWR"):
        setattr(module, name, h.Inout())
    module.MD = h.Output()
    m = module
    for name in ("X_S1", "S1", "X_S2", "S2", "D0A", "D0", "nand"):
        setattr(m, name, h.Signal())

    # input stage copy: three nfets in series, all on PC
    domino_rail(m, "X_S1", "S1", [["PC", "PC"]], "s1")

    # logic gate copy: LOG and two data nfets over the foot
    domino_rail(m, "X_S2", "S2", [["LOG", "S1", "S1"]], "s2")

    # output mux copy: NAND and driver
    m.nand_top = nfet(0.42)(d=m.D0A, g=m.S2, s=m.nand, b=m.VNB)
    m.nand_bottom = nfet(0.42)(d=m.nand, g=m.S2, s=m.VGND, b=m.VNB)
    m.nand_left = pfet(0.42)(d=m.D0A, g=m.S2, s=m.VPWR, b=m.VPB)
    m.nand_right = pfet(0.42)(d=m.D0A, g=m.S2, s=m.VPWR, b=m.VPB)
    m.driver_nfet = nfet(0.42)(d=m.D0, g=m.D0A, s=m.VGND, b=m.VNB)
    m.driver_pfet = pfet(0.42)(d=m.D0, g=m.D0A, s=m.VPWR, b=m.VPB)

    # delay stages, two inverters each
    previous = m.D0
    for index in range(1, stages + 1):
        middle = h.Signal(name=f"M{index}")
        output = m.MD if index == stages else h.Signal(name=f"D{index}")
        m.add(middle)
        if index != stages:
            m.add(output)
        m.add(nfet(0.42)(d=middle, g=previous, s=m.VGND, b=m.VNB), name=f"stage{index}_first_nfet")
        m.add(pfet(0.42)(d=middle, g=previous, s=m.VPWR, b=m.VPB), name=f"stage{index}_first_pfet")
        m.add(nfet(0.42)(d=output, g=middle, s=m.VGND, b=m.VNB), name=f"stage{index}_second_nfet")
        m.add(pfet(0.42)(d=output, g=middle, s=m.VPWR, b=m.VPB), name=f"stage{index}_second_pfet")
        previous = output
    return module


ifr_mdslice = mdslice()


CELLS = {
    module.name: module
    for module in (
        ifr_tap,
        ifr_fill_1,
        ifr_fill_2,
        ifr_fill_4,
        ifr_fill_8,
        ifr_cdone,
        ifr_instage,
        ifr_mdslice,
        ifr_carry,
    )
}
