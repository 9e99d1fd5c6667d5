# ---------------------------------------------------------------------------
# primitives/guard_ring.py: closed tap ring round a device area
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.tap import draw_ring


@dataclasses.dataclass(frozen=True)
class GuardRing:
    kind: str       # ptap or ntap
    net: str

    def __post_init__(self):
        if self.kind not in ("ptap", "ntap"):
            raise ValueError(f"a guard ring is a ptap or an ntap ring, not {self.kind}")

    def draw(self, drawing, area, clearance=None):
        """The ring whose inside edge keeps the kit's clearance from the area."""
        clearance = drawing.kit.RING_CLEARANCE if clearance is None else clearance
        return draw_ring(drawing, area.grown(clearance), self.kind)


@dataclasses.dataclass(frozen=True)
class GuardedDevice:
    """The guard_ring test cell: one nfet in a ptap ring, since LVS judges no cell without a device."""

    w: float = 2.0
    l: float = 1.0
    fingers: int = 1
    name: str = "guard_ring"
    ports = ("D", "G", "S", "VSS")

    def devices(self):
        from .blocks import Mos
        return [Mos("M1", "nfet", self.w, self.l, self.fingers, "D", "G", "S", "VSS")]

    def guards(self):
        return [("M1", "ptap", "VSS"), ("cell", "ptap", "VSS")]

    def subckt(self, kit):
        from ..netlist import Subckt
        cell = Subckt(self.name, list(self.ports))
        for mos in self.devices():
            mos.line(cell, kit)
        return cell

    def draw(self, kit):
        from ..geometry.drawing import Drawing
        from .blocks import device_block, row_cell
        top = Drawing(kit, self.name)
        (mos,) = self.devices()
        blocks = [device_block(top, mos, "VSS")]
        guards, _ = row_cell(top, blocks, ["D", "G", "S", "VSS"], "VSS", self.ports)
        return top, guards
