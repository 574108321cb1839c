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
    nor_nfet_ct = nfet(0.42)(d=nor, g=CT, s=VGND, b=VNB)
    nor_nfet_cf = nfet(0.42)(d=nor, g=CF, s=VGND, b=VNB)
    nor_pfet_ct = pfet(0.84)(d=stack, g=CT, s=VPWR, b=VPB)
    nor_pfet_cf = pfet(0.84)(d=nor, g=CF, s=stack, b=VPB)

    # Output inverter
    inverter_nfet = nfet(0.42)(d=D, g=nor, s=VGND, b=VNB)
    inverter_pfet = pfet(0.84)(d=D, g=nor, s=VPWR, b=VPB)


CELLS = {
    module.name: module
    for module in (
        ifr_tap,
        ifr_fill_1,
        ifr_fill_2,
        ifr_fill_4,
        ifr_fill_8,
        ifr_cdone,
    )
}
