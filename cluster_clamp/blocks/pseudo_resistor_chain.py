# ---------------------------------------------------------------------------
# blocks/pseudo_resistor_chain.py: shared-well pseudo-resistor chain
# ---------------------------------------------------------------------------
import dataclasses

from ..primitives.blocks import Mos, Primitive


@dataclasses.dataclass(frozen=True)
class PseudoResistorChain(Primitive):
    """Pseudo-resistor cells in series from A to B, drawn as one block.

    Cell k joins node k - 1 to node k. Its PB and the PA of cell k + 1 share the
    n-well of node k, and every follower MBI sits in a pocket of one deep n-well on VDD.
    """

    cells: int = 8
    chain_w: float = 8.0
    chain_l: float = 1.0
    chain_fingers: int = 2
    bias_w: float = 1.0
    bias_l: float = 1.0
    sink_w: float = 1.0
    sink_l: float = 2.0
    name: str = "pseudo_resistor_chain"
    ports = ("A", "B", "VBC", "VDD", "VSS")

    def check(self):
        if self.cells < 1:
            raise ValueError(f"{self.name}: a chain needs at least one cell, not {self.cells}")

    def nodes(self):
        """A, the inner nodes N1 .. N(cells - 1), and B."""
        self.check()
        return ["A", *(f"N{k}" for k in range(1, self.cells)), "B"]

    def devices(self):
        nodes = self.nodes()
        chain = (self.chain_w, self.chain_l, self.chain_fingers)
        found = []
        for k in range(1, self.cells + 1):
            left, right, gate, source = nodes[k - 1], nodes[k], f"G{k}", f"S{k}"
            found += [Mos(f"PA{k}", "pfet", *chain, left, gate, source, left),
                      Mos(f"PB{k}", "pfet", *chain, right, gate, source, right),
                      Mos(f"MCS{k}", "nfet", self.sink_w, self.sink_l, 1, gate, "VBC", "VSS", "VSS"),
                      Mos(f"MBI{k}", "nfet", self.bias_w, self.bias_l, 1, "VDD", source, gate, gate)]
        return found

    def guards(self):
        found = [(f"well {node}", "ntap", node) for node in self.nodes()]
        for k in range(1, self.cells + 1):
            found += [(f"MCS{k}", "ptap", "VSS"), (f"MBI{k}", "ptap", f"G{k}"), (f"MBI{k} well", "ntap", "VDD")]
        return found + [("cell", "ptap", "VSS")]
