from decimal import Decimal

import hdl21 as h
from hdl21.external_module import SpiceType
from sky130_hdl21 import MosParams
from sky130_hdl21.primitives import NMOS_1p8V_STD, PMOS_1p8V_HIGH, PMOS_1p8V_STD

# The kit's models_global.spice sets .option scale=1.0u, so sizes are plain um.
LENGTH = Decimal("0.15")

# Narrowest widths the kit models for each device.
NFET_WIDTH = Decimal("0.42")
SPECIAL_NFET_WIDTH = Decimal("0.36")
PFET_WIDTH = Decimal("0.42")


@h.paramclass
class SpecialNfetParams:
    w = h.Param(dtype=h.Scalar, desc="Width in um")
    l = h.Param(dtype=h.Scalar, desc="Length in um", default=LENGTH)


# sky130-hdl21 7.0.0 has no primitive for the 0.36 um standard-cell nfet.
SpecialNfet = h.ExternalModule(
    domain="sky130",
    name="sky130_fd_pr__special_nfet_01v8",
    desc="Standard-cell nfet for widths below 0.42 um",
    port_list=[
        h.Inout(name="d"),
        h.Inout(name="g"),
        h.Inout(name="s"),
        h.Inout(name="b"),
    ],
    paramtype=SpecialNfetParams,
    spicetype=SpiceType.SUBCKT,
)


# Through str so that 0.42 compares and prints exactly.
def exact(value) -> Decimal:
    return Decimal(str(value))


def nfet(width, length=LENGTH) -> h.Instance:
    width = exact(width)
    length = exact(length)
    if width < SPECIAL_NFET_WIDTH:
        raise ValueError(f"nfet width {width} um is below the kit's {SPECIAL_NFET_WIDTH} um")

    # The kit models nfet_01v8 only from 0.42 um; narrower cells use the special nfet.
    if width < NFET_WIDTH:
        return SpecialNfet(SpecialNfetParams(w=width, l=length))()
    return NMOS_1p8V_STD(MosParams(w=width, l=length))()


def pfet(width, length=LENGTH, keeper=False) -> h.Instance:
    width = exact(width)
    length = exact(length)
    if width < PFET_WIDTH:
        raise ValueError(f"pfet width {width} um is below the kit's {PFET_WIDTH} um")

    device = PMOS_1p8V_HIGH if keeper else PMOS_1p8V_STD
    return device(MosParams(w=width, l=length))()
