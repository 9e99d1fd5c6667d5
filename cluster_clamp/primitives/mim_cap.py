# ---------------------------------------------------------------------------
# primitives/mim_cap.py: plain MIM capacitor on one bottom plate
# ---------------------------------------------------------------------------
import dataclasses
import math

from ..geometry.contacts import cut_array
from ..geometry.drawing import Box, Drawing, snap
from ..netlist import Subckt


# ---- arrangement -----------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Pieces:
    """Equal capm pieces in rows and columns on one met3 plate, sizes in um."""

    rows: int
    columns: int
    w: float                # capm along x
    l: float                # capm along y
    space: float            # capm to capm
    rim: float              # met3 plate beyond the outer capm

    @property
    def count(self):
        return self.rows * self.columns

    @property
    def width(self):
        return round(self.columns * self.w + (self.columns - 1) * self.space + 2 * self.rim, 6)

    @property
    def height(self):
        return round(self.rows * self.l + (self.rows - 1) * self.space + 2 * self.rim, 6)

    @property
    def area(self):
        return round(self.width * self.height, 6)

    def capm(self, row, column):
        left = self.rim + column * (self.w + self.space)
        bottom = self.rim + row * (self.l + self.space)
        return Box(round(left, 6), round(bottom, 6), round(left + self.w, 6), round(bottom + self.l, 6))


# Most pieces along either side of the arrangement.
MOST_PER_SIDE = 16


def square_pieces(kit, value, rows, columns):
    """Piece sides (w, l) on the grid that give value farads with the outline nearest a square.

    With W = w + dw and L = l + dw, a square outline needs columns * W - rows * L =
    (rows - columns) * (capm.2a - dw), and the value fixes W * L.
    """
    rules, dw = kit.RULES, kit.MIM_DW
    product = value / kit.MIM_AREA_CAP / (rows * columns)
    skew = (rows - columns) * (rules["capm.2a"] - dw)
    across = (skew + math.sqrt(skew * skew + 4 * rows * columns * product)) / (2 * columns)
    w = snap(across - dw, kit.GRID)
    l = snap(product / (w + dw) - dw, kit.GRID)
    return w, l


def plan(kit, value, max_side):
    """The pieces with the shortest longest outline side, then the least outline area, or None."""
    rules = kit.RULES
    best = None
    for rows in range(1, MOST_PER_SIDE + 1):
        for columns in range(1, MOST_PER_SIDE + 1):
            w, l = square_pieces(kit, value, rows, columns)
            if min(w, l) < rules["capm.1"] or max(w, l) > max_side or min(w, l) > rules["capm.6"]:
                continue
            pieces = Pieces(rows, columns, w, l, rules["capm.2a"], rules["capm.3"])
            key = (max(pieces.width, pieces.height), pieces.area, rows)
            if best is None or key < best[0]:
                best = (key, pieces)
    return best[1] if best else None


# ---- primitive -------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class MimCap:
    """A capacitor of value farads from T (top plate, met4) to B (bottom plate, met3).

    Equal capm pieces sit on one shared met3 plate under one met4 sheet. Nothing is
    drawn below met3, so the cell can be placed over devices.
    """

    value: float = 6e-12            # F
    # The kit's own Magic generator draws MIM sides up to 30 um.
    max_side: float = 30.0          # um, longest side of a piece
    name: str = "mim_cap"
    ports = ("T", "B")

    def check(self, kit):
        """The kit's model name; raises ValueError on a value or side the kit cannot make."""
        model = getattr(kit, "MODELS", {}).get("mim")
        if model is None or not hasattr(kit, "mim_farads"):
            raise ValueError(f"{self.name}: the kit {kit.NAME} names no MIM capacitor")
        if not self.value > 0:
            raise ValueError(f"{self.name}: capacitor value must be positive, not {self.value}")
        smallest = kit.RULES["capm.1"]
        if round(self.max_side, 6) < smallest:
            raise ValueError(f"{self.name}: longest side {self.max_side} um is below the minimum capm width "
                             f"of {smallest} um (capm.1)")
        if abs(snap(self.max_side, kit.GRID) - self.max_side) > 1e-9:
            raise ValueError(f"{self.name}: longest side {self.max_side} um is off the {kit.GRID} um grid")
        least = kit.mim_farads(smallest, smallest)
        if self.value < least * (1 - 1e-9):
            raise ValueError(f"{self.name}: {self.value:g} F is too small for one piece: a {smallest} by {smallest} um "
                             f"capm (capm.1) reads {least:.4g} F")
        return model

    def pieces(self, kit):
        """The pieces that make the value, once the kit and sizes pass check()."""
        self.check(kit)
        found = plan(kit, float(self.value), float(self.max_side))
        if found is None:
            raise ValueError(f"{self.name}: no {MOST_PER_SIDE} by {MOST_PER_SIDE} or fewer equal pieces with sides of "
                             f"{kit.RULES['capm.1']} to {self.max_side} um make {self.value:g} F")
        return found

    def capacitance(self, kit):
        pieces = self.pieces(kit)
        return pieces.count * kit.mim_farads(pieces.w, pieces.l)

    def guards(self):
        return []

    # ---- netlist ---------------------------------------------------------------
    def subckt(self, kit):
        pieces = self.pieces(kit)
        model = kit.MODELS["mim"]
        cell = Subckt(self.name, list(self.ports))
        for index in range(1, pieces.count + 1):
            cell.device(f"C{index}", model, ["T", "B"], W=float(pieces.w), L=float(pieces.l))
        return cell

    # ---- layout ----------------------------------------------------------------
    def draw(self, kit):
        pieces = self.pieces(kit)
        rules = kit.RULES
        top = Drawing(kit, self.name)
        plate = top.rect("met3", Box(0.0, 0.0, pieces.width, pieces.height))
        for row in range(pieces.rows):
            for column in range(pieces.columns):
                capm = top.rect("capm", pieces.capm(row, column))
                cut_array(top, "via3", capm.grown(-rules["capm.4"]), rules["via3.1"], rules["via3.2"])
        sheet = top.rect("met4", plate.grown(-pieces.rim))

        # Magic reads met3 under capm as the top plate, so B goes on the rim.
        top.label("met4", "T", *sheet.center)
        top.label("met3", "B", pieces.rim / 2, plate.height / 2)
        return top, []
