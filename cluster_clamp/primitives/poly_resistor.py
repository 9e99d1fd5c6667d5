# ---------------------------------------------------------------------------
# primitives/poly_resistor.py: serpentine precision poly resistor by value
# ---------------------------------------------------------------------------
import dataclasses
import math

from ..geometry.contacts import mcon_column
from ..geometry.drawing import Drawing, snap
from ..geometry.resistor import draw_serpentine
from ..netlist import Subckt

# ---- kit models ----------------------------------------------------------------
# Typical values of sky130_fd_pr__res_xhigh_po and sky130_fd_pr__res_high_po in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice, with the
# sheet resistances of parameters_res_nom.spice. The fixed-width models
# (..._0p35 and so on in combined/rescap/sky130_fd_pr__model__res.model.spice)
# call them with w set. A piece of length l (um) reads
#   sheet * (l + extra_length) / w_eff + heads * head / (w_eff + head_width)
# with w_eff = w + extra_width - 0.0672 * max(0.69 - w, 0).
MODELS = {
    #          sheet    extra_length  extra_width  head      head_width  heads
    "xhigh":  (2000.0,  -0.0592,      -0.056,      188.2,    1.41,       2),
    "high":   (325.0,    0.247,       -0.001,      345.8312, 0.1558,     1),
}
# Temperature terms are left out, because ngspice applies none to the xhigh
# body. At 27 C the high_po body reads 0.15 % below this value.

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Shortest body that the kit's resistor PCells draw.
MIN_LENGTH = 0.50


def model_name(kind, width):
    whole, fraction = f"{width:.2f}".split(".")
    return f"sky130_fd_pr__res_{kind}_po_{whole}p{fraction}"


def piece_resistance(kind, width, length):
    """Ohms of one piece whose body marker is length um long."""
    sheet, extra_length, extra_width, head, head_width, heads = MODELS[kind]
    effective = width + extra_width - 0.0672 * max(0.69 - width, 0)
    return sheet * (length + extra_length) / effective + heads * head / (effective + head_width)


@dataclasses.dataclass(frozen=True)
class PolyResistor:
    """A resistor of value ohms from A to B, with its body on VSS.

    Equal straight pieces in series, each a device of its own, are joined in li1 at their heads.
    """

    value: float = 100e3            # ohms
    kind: str = "xhigh"             # xhigh (urpm) or high (rpm)
    # 0.69 um halves the body mismatch of 0.35 um (about 1 % at 100 kOhm)
    # and is the narrowest width without the model's current-crowding term.
    width: float = 0.69             # um
    max_segment: float = 20.0       # um, longest straight piece
    name: str = "poly_resistor"
    ports = ("A", "B", "VSS")

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"unknown poly resistor kind '{self.kind}': the kinds are {', '.join(MODELS)}")
        if not any(abs(self.width - width) < 1e-9 for width in WIDTHS):
            raise ValueError(f"width {self.width} um is not one of the kit's resistor widths {WIDTHS}")
        if self.value <= 0:
            raise ValueError(f"resistor value must be positive, not {self.value}")
        if self.max_segment < MIN_LENGTH:
            raise ValueError(f"segment limit {self.max_segment} um is below the {MIN_LENGTH} um minimum length")
        smallest = piece_resistance(self.kind, self.width, MIN_LENGTH)
        if self.value < smallest:
            raise ValueError(f"{self.value:g} ohm is too small for one segment: a {MIN_LENGTH} um "
                             f"{self.model} reads {smallest:.0f} ohm")
        self.pieces()

    @property
    def model(self):
        return model_name(self.kind, self.width)

    def pieces(self):
        """(count, length): equal pieces, each no longer than the segment limit."""
        longest = piece_resistance(self.kind, self.width, self.max_segment)
        count = max(1, math.ceil(round(self.value / longest, 9)))
        offset = piece_resistance(self.kind, self.width, 0.0)
        slope = piece_resistance(self.kind, self.width, 1.0) - offset
        length = snap((self.value / count - offset) / slope)
        if length < MIN_LENGTH:
            raise ValueError(f"no number of pieces {MIN_LENGTH} um to {self.max_segment} um long "
                             f"makes {self.value:g} ohm")
        return count, length

    def resistance(self):
        count, length = self.pieces()
        return count * piece_resistance(self.kind, self.width, length)

    def nets(self):
        count, _ = self.pieces()
        inner = [f"N{k}" for k in range(1, count)]
        return ["A", *inner, "B"]

    def subckt(self, kit):
        self._check_kit(kit)
        count, length = self.pieces()
        nets = self.nets()
        cell = Subckt(self.name, list(self.ports))
        for k in range(count):
            cell.device(f"R{self.name}_{k + 1}", self.model, [nets[k], nets[k + 1], "VSS"], L=float(length))
        return cell

    def guards(self):
        return []

    def draw(self, kit):
        self._check_kit(kit)
        count, length = self.pieces()
        top = Drawing(kit, self.name)
        drawn = draw_serpentine(top, self.kind, self.width, length, count)
        for net, head in zip(("A", "B"), drawn.ends):
            top.label("met1", net, *mcon_column(top, head).center)
        top.label("met1", "VSS", *drawn.tie.center)
        return top, []

    def _check_kit(self, kit):
        if kit.NAME != "sky130":
            raise ValueError(f"poly_resistor draws SKY130 devices only, not {kit.NAME}")
