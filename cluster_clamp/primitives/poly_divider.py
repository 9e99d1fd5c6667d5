# ---------------------------------------------------------------------------
# primitives/poly_divider.py: poly resistor divider of equal units
# ---------------------------------------------------------------------------
import dataclasses

from ..netlist import Subckt
from .poly_resistor import PolyResistor


@dataclasses.dataclass(frozen=True)
class PolyDivider:
    """A divider of equal poly units: units - 1 in series from TOP to TAP, one from TAP to BOT.

    TAP sits at 1/units of the way from BOT to TOP.
    """

    unit: float = 100e3             # ohms
    units: int = 8
    kind: str = "xhigh"
    width: float = 0.69             # um
    max_segment: float = 20.0       # um
    name: str = "poly_divider"
    ports = ("TOP", "TAP", "BOT", "VSS")

    def piece(self):
        return PolyResistor(self.unit, self.kind, self.width, self.max_segment, name=self.name)

    def check(self, kit):
        self.check_units()
        return self.piece().check(kit)

    def ends(self):
        """(from, to) of each unit, the top unit first."""
        self.check_units()
        nodes = ["TOP", *(f"U{k}" for k in range(1, self.units - 1)), "TAP"]
        return list(zip(nodes, nodes[1:])) + [("TAP", "BOT")]

    def check_units(self):
        if self.units < 2:
            raise ValueError(f"{self.name}: a divider needs at least two units, not {self.units}")

    def subckt(self, kit):
        self.check(kit)
        count, length = self.piece().pieces(kit)
        model = kit.resistor_model(self.kind, self.width)
        cell = Subckt(self.name, list(self.ports))
        for index, (start, end) in enumerate(self.ends(), 1):
            nets = [start, *(f"U{index}P{k}" for k in range(1, count)), end]
            for k in range(count):
                cell.device(f"R{index}_{k + 1}", model, [nets[k], nets[k + 1], "VSS"], L=float(length))
        return cell

    def guards(self):
        return []
