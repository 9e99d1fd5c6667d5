# ---------------------------------------------------------------------------
# primitives/guard_ring.py: one nfet in a guard ring, for LVS
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Drawing
from .guarded import Mos, Primitive, device_block, row_cell


@dataclasses.dataclass(frozen=True)
class GuardRing(Primitive):
    """The guard_ring test cell: one nfet in a ptap ring, since LVS judges no cell without a device."""

    w: float = 2.0
    l: float = 1.0
    fingers: int = 1
    name: str = "guard_ring"
    ports = ("D", "G", "S", "VSS")

    def devices(self):
        return [Mos("M1", "nfet", self.w, self.l, self.fingers, "D", "G", "S", "VSS")]

    def guards(self):
        return [("M1", "ptap", "VSS"), ("cell", "ptap", "VSS")]

    def draw(self, kit):
        top = Drawing(kit, self.name)
        (mos,) = self.devices()
        blocks = [device_block(top, mos, "VSS")]
        guards, _ = row_cell(top, blocks, ["D", "G", "S", "VSS"], "VSS", self.ports)
        return top, guards
