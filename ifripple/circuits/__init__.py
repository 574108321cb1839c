from .cells import CELLS
from .devices import SpecialNfet, nfet, pfet
from .netlist import spice
