# ---------------------------------------------------------------------------
# primitives/poly_divider.py: poly resistor divider of equal units
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.contacts import met2_pin
from ..geometry.drawing import Drawing
from ..geometry.resistor import draw_row
from ..netlist import Subckt
from .poly_resistor import PolyResistor


@dataclasses.dataclass(frozen=True)
class PolyDivider:
    """A divider of equal poly units: units - 1 in series from TOP to TAP, one from TAP to BOT.

    TAP sits at 1/units of the way from BOT to TOP. Every unit is the same number of equal
    pieces in one row. The lone unit's pieces sit in the middle of the row with half the series
    pieces on each side, so that both parts of the ratio share one centroid.

    A dummy piece closes each end of the row. Both heads and the body of each dummy are on VSS,
    in the layout through the ptap tie beside it and in the netlist as RD1 and RD2, so that LVS
    finds the same shorted devices on both sides. Each port is a labelled met2 pin.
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
        model = self.piece().check(kit)
        count, _ = self.piece().pieces(kit)
        series = (self.units - 1) * count
        if series % 2:
            raise ValueError(f"{self.name}: the {series} series pieces ({self.units - 1} units of {count}) "
                             f"cannot be split evenly either side of the lone unit")
        return model

    def ends(self):
        """(from, to) of each unit, the top unit first."""
        self.check_units()
        nodes = ["TOP", *(f"U{k}" for k in range(1, self.units - 1)), "TAP"]
        return list(zip(nodes, nodes[1:])) + [("TAP", "BOT")]

    def check_units(self):
        if isinstance(self.units, bool) or not isinstance(self.units, int):
            raise ValueError(f"{self.name}: units must be a whole number, not {self.units!r}")
        if self.units < 2:
            raise ValueError(f"{self.name}: a divider needs at least two units, not {self.units}")

    def chain(self, kit):
        """(device, from, to) of every unit piece, from TOP to BOT."""
        self.check(kit)
        count, _ = self.piece().pieces(kit)
        found = []
        for index, (start, end) in enumerate(self.ends(), 1):
            nets = [start, *(f"U{index}P{k}" for k in range(1, count)), end]
            found += [(f"R{index}_{k + 1}", nets[k], nets[k + 1]) for k in range(count)]
        return found

    def row(self, kit):
        """(device, bottom net, top net) of each piece from left to right, dummies at the ends.

        The left half of the series pieces runs outward from TOP, its last piece is bridged to
        the far right end, and the right half runs back in to TAP beside the lone unit.
        """
        count, _ = self.piece().pieces(kit)
        pieces = self.chain(kit)
        series, lone = pieces[:-count], pieces[-count:]
        half = len(series) // 2
        slots = [None] * (len(series) + count + 2)

        # series pieces alternate up and down, starting upward from TOP
        positions = [*range(1, half + 1), *range(2 * half + count, half + count, -1)]
        for number, (position, piece) in enumerate(zip(positions, series)):
            slots[position] = (piece, number % 2 == 0)

        # lone unit from TAP at the bottom, leftward
        for number, piece in enumerate(lone):
            slots[half + count - number] = (piece, number % 2 == 0)

        found = [("RD1", "VSS", "VSS")]
        for (device, start, end), upward in slots[1:-1]:
            found.append((device, start, end) if upward else (device, end, start))
        return found + [("RD2", "VSS", "VSS")]

    def subckt(self, kit):
        self.check(kit)
        _, length = self.piece().pieces(kit)
        model = kit.resistor_model(self.kind, self.width)
        cell = Subckt(self.name, list(self.ports))
        for device, start, end in self.chain(kit):
            cell.device(device, model, [start, end, "VSS"], L=float(length))
        for device in ("RD1", "RD2"):
            cell.device(device, model, ["VSS", "VSS", "VSS"], L=float(length))
        return cell

    def guards(self):
        return []

    def draw(self, kit):
        _, length = self.piece().pieces(kit)
        top = Drawing(kit, self.name)
        nets = [(bottom, upper) for _, bottom, upper in self.row(kit)]
        row = draw_row(top, self.kind, self.width, length, nets, "VSS", self.ports)
        for net in self.ports:
            met2_pin(top, net, *row.pins[net].center)
        return top, []
