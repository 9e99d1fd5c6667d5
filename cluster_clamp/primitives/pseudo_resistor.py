# ---------------------------------------------------------------------------
# primitives/pseudo_resistor.py: back-to-back PMOS cell with floating bias
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Drawing
from .guarded import Mos, Primitive, device_block, isolated_block, row_cell


@dataclasses.dataclass(frozen=True)
class PseudoResistor(Primitive):
    """Two pfets back to back between A and B, each in an n-well tied to its own outer end.

    MBI follows the joined sources S onto the joined gates G from an isolated p-well tied to G.
    MCS sinks the bias current from G, with its gate on VBC.
    """

    chain_w: float = 2.0
    chain_l: float = 2.0
    chain_fingers: int = 1
    bias_w: float = 1.0
    bias_l: float = 1.0
    sink_w: float = 1.0
    sink_l: float = 2.0
    name: str = "pseudo_resistor"
    ports = ("A", "B", "VBC", "VDD", "VSS")

    def devices(self):
        chain = (self.chain_w, self.chain_l, self.chain_fingers)
        return [Mos("PA", "pfet", *chain, "A", "G", "S", "A"),
                Mos("PB", "pfet", *chain, "B", "G", "S", "B"),
                Mos("MCS", "nfet", self.sink_w, self.sink_l, 1, "G", "VBC", "VSS", "VSS"),
                Mos("MBI", "nfet", self.bias_w, self.bias_l, 1, "VDD", "S", "G", "G")]

    def guards(self):
        return [("PA", "ntap", "A"), ("PB", "ntap", "B"), ("MCS", "ptap", "VSS"),
                ("MBI", "ptap", "G"), ("MBI well", "ntap", "VDD"), ("cell", "ptap", "VSS")]

    def draw(self, kit):
        top = Drawing(kit, self.name)
        pa, pb, sink, bias = self.devices()
        blocks = [device_block(top, pa, pa.b), device_block(top, pb, pb.b),
                  device_block(top, sink, sink.b), isolated_block(top, bias, "VDD")]
        guards, _ = row_cell(top, blocks, ["A", "B", "S", "G", "VBC", "VDD", "VSS"], "VSS", self.ports)
        return top, guards
