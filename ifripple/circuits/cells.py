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


@h.module
class ifr_instage:
    D, INV, ZERO, PC = h.Inputs(4)
    VGND, VNB, VPB, VPWR = h.Inouts(4)
    T, F = h.Outputs(2)

    DN, INVN, X, XN, ZN = h.Signals(5)
    X_T, X_F = h.Signals(2)
    t_stack, t_foot, f_zero, f_xn = h.Signals(4)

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

    # True rail: X_T falls when ZN & X
    t_precharge = pfet(0.42)(d=X_T, g=PC, s=VPWR, b=VPB)
    t_keeper = pfet(0.42, KEEPER_LENGTH, keeper=True)(d=X_T, g=T, s=VPWR, b=VPB)
    t_zn = nfet(0.42)(d=X_T, g=ZN, s=t_stack, b=VNB)
    t_x = nfet(0.42)(d=t_stack, g=X, s=t_foot, b=VNB)
    t_foot_nfet = nfet(0.42)(d=t_foot, g=PC, s=VGND, b=VNB)
    t_out_nfet = nfet(0.42)(d=T, g=X_T, s=VGND, b=VNB)
    t_out_pfet = pfet(0.42)(d=T, g=X_T, s=VPWR, b=VPB)

    # False rail: X_F falls when ZERO | XN, each branch with its own foot
    f_precharge = pfet(0.42)(d=X_F, g=PC, s=VPWR, b=VPB)
    f_keeper = pfet(0.42, KEEPER_LENGTH, keeper=True)(d=X_F, g=F, s=VPWR, b=VPB)
    f_zero_nfet = nfet(0.42)(d=X_F, g=ZERO, s=f_zero, b=VNB)
    f_zero_foot = nfet(0.42)(d=f_zero, g=PC, s=VGND, b=VNB)
    f_xn_nfet = nfet(0.42)(d=X_F, g=XN, s=f_xn, b=VNB)
    f_xn_foot = nfet(0.42)(d=f_xn, g=PC, s=VGND, b=VNB)
    f_out_nfet = nfet(0.42)(d=F, g=X_F, s=VGND, b=VNB)
    f_out_pfet = pfet(0.42)(d=F, g=X_F, s=VPWR, b=VPB)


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
    )
}
