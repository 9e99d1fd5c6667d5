# ---------------------------------------------------------------------------
# blocks/clamp_pixel.py: op-amp, feedback network and row switch
# ---------------------------------------------------------------------------
import dataclasses

from ..netlist import Subckt
from ..primitives.guarded import Mos
from .parts import part_of, place

PARTS = {
    "opamp":   "opamp",
    "network": "feedback_chain",
}

# DRV and FB stay apart, so that a testbench can break the loop between them;
# the tile joins them.
INSTANCES = [
    ("OA", "opamp",   {"INN": "IN", "INP": "VCLAMP", "DRV": "DRV", "OUT": "OUT", "VBN": "VBN",
                        "VDD": "VDD", "VSS": "VSS"}),
    ("NET", "network", {"FB": "FB", "IN": "IN", "VCLAMP": "VCLAMP", "VBC": "VBC", "VDD": "VDD", "VSS": "VSS",
                        "GSEL1": "GSEL1", "GSEL0": "GSEL0"}),
]


@dataclasses.dataclass(frozen=True)
class ClampPixel:
    """The voltage-clamp pixel: op-amp, feedback network from FB to IN, and the row switch from OUT to COL."""

    opamp: str = "opamp"
    network: str = "feedback_chain"
    row_n_w: float = 2.0
    row_p_w: float = 4.0
    row_l: float = 0.5
    name: str = "clamp_pixel"
    ports = ("IN", "VCLAMP", "FB", "DRV", "OUT", "COL", "ROW", "ROWB", "VBN", "VBC", "GSEL1", "GSEL0", "VDD", "VSS")
    parts: dict = dataclasses.field(default=None, compare=False, repr=False)
    PARTS = PARTS

    def part(self, field):
        return part_of(self, field)

    def devices(self):
        return [Mos("MNROW", "nfet", self.row_n_w, self.row_l, 1, "COL", "ROW", "OUT", "VSS"),
                Mos("MPROW", "pfet", self.row_p_w, self.row_l, 1, "COL", "ROWB", "OUT", "VDD")]

    def subckt(self, kit):
        cell = Subckt(self.name, list(self.ports))
        place(self, cell, kit, INSTANCES)
        for mos in self.devices():
            mos.line(cell, kit)
        return cell
