# ---------------------------------------------------------------------------
# blocks/opamp.py: two-stage Miller op-amp of the pixel
# ---------------------------------------------------------------------------
import dataclasses

from ..netlist import Subckt
from ..primitives.guarded import Mos
from .parts import part_of, place

# Part field: the primitive its cell must be.
PARTS = {
    "pair": "diff_pair",
    "load": "current_mirror",
    "bias": "current_mirror",
    "cps":  "mim_cap",
    "rps":  "poly_resistor",
    "rph":  "poly_resistor",
}

# Instance name, part field, and the op-amp's nets on the part's ports. The
# pair's A side (INN) feeds the diode M3, so X rises with INN and DRV falls.
INSTANCES = [
    ("PAIR", "pair", {"DA": "M", "DB": "X", "GA": "INN", "GB": "INP", "CS": "CS", "DUM": "CS",
                       "VDD": "VDD", "VSS": "VSS"}),
    ("LOAD", "load", {"G": "M", "D2": "X", "VDD": "VDD", "VSS": "VSS"}),
    ("BIAS", "bias", {"G": "VBN", "D6": "CS", "D5": "DRV", "VSS": "VSS"}),
    ("CPS",  "cps",  {"T": "X", "B": "Z"}),
    ("RPS",  "rps",  {"A": "Z", "B": "DRV", "VSS": "VSS"}),
    ("RPH",  "rph",  {"A": "DRV", "B": "OUT", "VSS": "VSS"}),
]


@dataclasses.dataclass(frozen=True)
class Opamp:
    """Input pair, mirror load, bias mirror, second stage M4, Cps with Rps, and Rph from DRV to OUT.

    Each part field names a cell of the description; M4 is drawn here, finger by finger.
    """

    pair: str = "opamp_pair"
    load: str = "opamp_load"
    bias: str = "opamp_tail"
    cps: str = "mim_cps"
    rps: str = "poly_resistor_rps"
    rph: str = "poly_resistor_rph"
    m4_w: float = 44.0
    m4_l: float = 5.0
    m4_fingers: int = 4
    name: str = "opamp"
    ports = ("INN", "INP", "DRV", "OUT", "VBN", "VDD", "VSS")
    parts: dict = dataclasses.field(default=None, compare=False, repr=False)
    PARTS = PARTS

    def part(self, field):
        return part_of(self, field)

    def devices(self):
        if self.m4_fingers < 1 or self.m4_w <= 0 or self.m4_l <= 0:
            raise ValueError(f"{self.name}: M4 needs a positive width and length and at least one finger")
        finger = round(self.m4_w / self.m4_fingers, 6)
        return [Mos(f"M4_{k + 1}", "pfet", finger, self.m4_l, 1, "DRV", "X", "VDD", "VDD")
                for k in range(self.m4_fingers)]

    def subckt(self, kit):
        cell = Subckt(self.name, list(self.ports))
        place(self, cell, kit, INSTANCES)
        for mos in self.devices():
            mos.line(cell, kit)
        return cell
