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

