# ---------------------------------------------------------------------------
# primitives/mim_cap.py: plain MIM capacitor on one bottom plate
# ---------------------------------------------------------------------------
import dataclasses
import functools
import math

from ..geometry.contacts import cut_array
from ..geometry.drawing import Box, Drawing, snap, snap_down, snap_up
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


def divisors(count):
    return [rows for rows in range(1, count + 1) if count % rows == 0]


def margins(kit, rows, columns):
    """What the outline adds to columns * (w + dw) across and to rows * (l + dw) along, in um."""
    rules, dw = kit.RULES, kit.MIM_DW
    extra = 2 * rules["capm.3"] - rules["capm.2a"]
    return (round(columns * (rules["capm.2a"] - dw) + extra, 6),
            round(rows * (rules["capm.2a"] - dw) + extra, 6))


def trial_widths(kit, product, rows, columns, low, high):
    """Piece widths on the grid next to the least outline of one arrangement.

    With the value held, the outline is convex in the width where both margins are
    positive, so its least value lies at the stationary point or at an end of the range.
    """
    dw = kit.MIM_DW
    across, along = margins(kit, rows, columns)
    points = [low, high]
    if across > 0 and along > 0:
        best = math.sqrt(across * rows * product / (columns * along)) - dw
        points.append(min(max(best, low), high))
    found = {snap_down(point, kit.GRID) for point in points} | {snap_up(point, kit.GRID) for point in points}
    return sorted(width for width in found if low - 1e-9 <= width <= high + 1e-9)


@functools.cache
def plan(value, max_side, kit):
    """The pieces that give value farads in the least outline, or None if none can."""
    rules, grid, dw = kit.RULES, kit.GRID, kit.MIM_DW
    smallest, wide = rules["capm.1"], rules["capm.6"]
    largest = kit.mim_farads(max_side, min(max_side, wide))
    fewest = max(1, math.ceil(round(value / largest, 9)))
    most = math.floor(round(value / kit.mim_farads(smallest, smallest), 9))

    # An arrangement whose margins multiply to M has an outline of at least
    # (sqrt(total) + sqrt(M))**2. While 2 capm.3 exceeds dw the least M grows with
    # the count, so the search stops once that floor passes the best outline.
    total = value / kit.MIM_AREA_CAP
    step = rules["capm.2a"] - dw
    offset = max(rules["capm.2a"] - 2 * rules["capm.3"], 0)

    def floor(margin):
        return (math.sqrt(total) + math.sqrt(margin)) ** 2

    best = None
    for count in range(fewest, most + 1):
        least_margin = step * step * count - step * offset * (count + 1) + offset * offset
        if best and step > offset and least_margin > 0 and floor(least_margin) > best[0][0]:
            break
        product = total / count
        low = max(smallest, product / (max_side + dw) - dw)
        high = min(max_side, product / (smallest + dw) - dw)
        # capm.6 allows one side past the limit, so the widths form up to two ranges.
        ranges = [(low, min(high, wide)), (max(low, product / (wide + dw) - dw), high)]
        for rows in divisors(count):
            columns = count // rows
            across, along = margins(kit, rows, columns)
            if best and across > 0 and along > 0 and floor(across * along) > best[0][0]:
                continue
            for start, end in ranges:
                if start > end + 1e-9:
                    continue
                for w in trial_widths(kit, product, rows, columns, start, end):
                    l = snap(product / (w + dw) - dw, grid)
                    if l < smallest or l > max_side or min(w, l) > wide:
                        continue
                    pieces = Pieces(rows, columns, w, l, rules["capm.2a"], rules["capm.3"])
                    error = abs(count * kit.mim_farads(w, l) - value)
                    key = (pieces.area, count, error, abs(pieces.width - pieces.height), rows)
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
        self.check(kit)
        found = plan(float(self.value), float(self.max_side), kit)
        if found is None:
            raise ValueError(f"{self.name}: no equal pieces with sides of {kit.RULES['capm.1']} to {self.max_side} um "
                             f"make {self.value:g} F")
        return found

    def capacitance(self, kit):
        pieces = self.pieces(kit)
        return pieces.count * kit.mim_farads(pieces.w, pieces.l)

    def guards(self):
        return []

    # ---- netlist ---------------------------------------------------------------
    def subckt(self, kit):
        model = self.check(kit)
        pieces = self.pieces(kit)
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
