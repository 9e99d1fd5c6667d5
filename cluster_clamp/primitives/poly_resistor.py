# ---------------------------------------------------------------------------
# primitives/poly_resistor.py: precision poly resistor of straight pieces
# ---------------------------------------------------------------------------
import dataclasses
import math

from ..geometry.contacts import mcon_column, met2_pin
from ..geometry.drawing import Drawing, snap
from ..geometry.resistor import draw_resistor
from ..netlist import Subckt


@dataclasses.dataclass(frozen=True)
class PolyResistor:
    """A resistor of value ohms from A to B, with its body on VSS.

    Equal straight pieces in series, each a device of its own, are joined in li1 at their heads.
    Each port is a labelled met2 pin.
    """

    value: float = 100e3            # ohms
    kind: str = "xhigh"             # xhigh (urpm) or high (rpm)
    # 0.69 um halves the body mismatch of 0.35 um (about 1 % at 100 kOhm)
    # and is the narrowest width without the model's current-crowding term.
    width: float = 0.69             # um
    max_segment: float = 20.0       # um, longest straight piece
    name: str = "poly_resistor"
    ports = ("A", "B", "VSS")

    def check(self, kit):
        """The kit's model name of the pieces; raises ValueError on sizes the kit cannot make."""
        resistors = getattr(kit, "RESISTORS", None)
        if not resistors:
            raise ValueError(f"{self.name}: the kit {kit.NAME} names no poly resistor")
        if self.kind not in resistors:
            raise ValueError(f"{self.name}: unknown poly resistor kind '{self.kind}': the kinds are {', '.join(resistors)}")
        if not any(abs(self.width - width) < 1e-9 for width in kit.RESISTOR_WIDTHS):
            raise ValueError(f"{self.name}: width {self.width} um is not one of the kit's resistor widths {kit.RESISTOR_WIDTHS}")
        if self.value <= 0:
            raise ValueError(f"{self.name}: resistor value must be positive, not {self.value}")
        shortest = kit.RESISTOR_MIN_LENGTH
        if self.max_segment < shortest:
            raise ValueError(f"{self.name}: segment limit {self.max_segment} um is below the {shortest} um minimum length")
        smallest = kit.resistor_ohms(self.kind, self.width, shortest)
        model = kit.resistor_model(self.kind, self.width)
        if self.value < smallest:
            raise ValueError(f"{self.name}: {self.value:g} ohm is too small for one segment: a {shortest} um "
                             f"{model} reads {smallest:.0f} ohm")
        return model

    def pieces(self, kit):
        """(count, length): equal pieces, each no longer than the segment limit, once check() passes."""
        self.check(kit)
        ohms = kit.resistor_ohms
        longest = ohms(self.kind, self.width, self.max_segment)
        count = max(1, math.ceil(round(self.value / longest, 9)))
        offset = ohms(self.kind, self.width, 0.0)
        slope = ohms(self.kind, self.width, 1.0) - offset
        length = snap((self.value / count - offset) / slope, kit.GRID)
        if length < kit.RESISTOR_MIN_LENGTH:
            raise ValueError(f"{self.name}: no number of pieces {kit.RESISTOR_MIN_LENGTH} um to {self.max_segment} um "
                             f"long makes {self.value:g} ohm")
        return count, length

    def resistance(self, kit):
        count, length = self.pieces(kit)
        return count * kit.resistor_ohms(self.kind, self.width, length)

    def subckt(self, kit):
        count, length = self.pieces(kit)
        model = kit.resistor_model(self.kind, self.width)
        nets = ["A", *(f"N{k}" for k in range(1, count)), "B"]
        cell = Subckt(self.name, list(self.ports))
        for k in range(count):
            cell.device(f"R{self.name}_{k + 1}", model, [nets[k], nets[k + 1], "VSS"], L=float(length))
        return cell

    def guards(self):
        return []

    def draw(self, kit):
        count, length = self.pieces(kit)
        top = Drawing(kit, self.name)
        drawn = draw_resistor(top, self.kind, self.width, length, count)
        for net, head in zip(("A", "B"), drawn.ends):
            met2_pin(top, net, *mcon_column(top, head).center)
        met2_pin(top, "VSS", *drawn.tie.center)
        return top, []
