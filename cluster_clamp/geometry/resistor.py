# ---------------------------------------------------------------------------
# geometry/resistor.py: precision poly resistor pieces and substrate tie
# ---------------------------------------------------------------------------
import dataclasses
import math

from .contacts import cut_array, mcon_column
from .drawing import Box, snap_down, snap_up
from .tap import TAP_WIDTH


@dataclasses.dataclass
class Piece:
    """One straight resistor: its poly, its body marker and the li1 over each head."""

    poly: Box
    body: Box
    bottom: Box
    top: Box


@dataclasses.dataclass
class Resistor:
    pieces: list
    ends: tuple             # li1 heads of A and B
    tie: Box                # met1 strip on the substrate tap
    outline: Box


def head_length(rules):
    """Poly beyond the body marker at each end: the slot and its enclosure."""
    return round(rules["licon.1c"] + rules["licon.8a"], 6)


def slots(kit, width):
    """How many slotted licons cross a head of this width, and the margin that centres them."""
    rules = kit.RULES
    size, space = rules["licon.1b"], rules["licon.2c"]
    inside = width - 2 * rules["licon.8a"]
    count = max(1, math.floor(round((inside + space) / (size + space), 6)))
    used = count * size + (count - 1) * space
    return count, snap_down((width - used) / 2, kit.GRID)


def pitch(kit, width):
    """Centre spacing of neighbouring pieces; their slots also keep licon.2c."""
    rules = kit.RULES
    _, margin = slots(kit, width)
    gap = max(rules["poly.2"], rules["licon.2c"] - 2 * margin)
    return round(width + snap_up(gap, kit.GRID), 6)


# ---- one piece -----------------------------------------------------------------
def draw_piece(drawing, x, width, length):
    """A straight resistor from y = 0 to y = length with a contact head beyond each end."""
    rules = drawing.kit.RULES
    head = head_length(rules)
    poly = drawing.rect("poly", Box(x, -head, x + width, length + head))
    body = drawing.rect("poly.res", Box(x, 0, x + width, length))

    # The marker ends at the inner edge of each slot, as Magic writes it. Magic then
    # extracts l as the marker length, which is the L of the netlist.
    count, margin = slots(drawing.kit, width)
    size, space = rules["licon.1b"], rules["licon.2c"]
    for k in range(count):
        left = x + margin + k * (size + space)
        drawing.rect("licon", Box(left, -rules["licon.1c"], left + size, 0))
        drawing.rect("licon", Box(left, length, left + size, length + rules["licon.1c"]))

    enclosure = drawing.kit.RULES["li.5"]
    bottom = drawing.rect("li1", Box(x, -head, x + width, enclosure))
    top = drawing.rect("li1", Box(x, length - enclosure, x + width, length + head))
    return Piece(poly, body, bottom, top)


# ---- substrate tie -------------------------------------------------------------
def draw_tie(drawing, right, bottom, top):
    """A vertical ptap strip ending at x = right, contacted in li1 and met1; returns (tap, met1)."""
    rules = drawing.kit.RULES
    tap = drawing.rect("tap", Box(right - TAP_WIDTH, bottom, right, top))
    across = (TAP_WIDTH - rules["licon.1"]) / 2
    row = tap.grown(-across, -rules["licon.7"])
    cuts = cut_array(drawing, "licon", row, rules["licon.1"], rules["licon.2"])
    low, high = min(cut.bottom for cut in cuts), max(cut.top for cut in cuts)
    strip = drawing.rect("li1", Box(tap.left, low - rules["li.5"], tap.right, high + rules["li.5"]))
    return tap, mcon_column(drawing, strip)


# ---- whole resistor ------------------------------------------------------------
def draw_resistor(drawing, kind, width, length, count):
    """Straight pieces side by side, joined head to head in li1, with a ptap tie on the left."""
    kit = drawing.kit
    rules = kit.RULES
    step = pitch(kit, width)
    pieces = [draw_piece(drawing, k * step, width, length) for k in range(count)]

    # links alternate between the top and the bottom heads
    for k in range(count - 1):
        first, second = pieces[k], pieces[k + 1]
        near = (first.top, second.top) if k % 2 == 0 else (first.bottom, second.bottom)
        drawing.rect("li1", near[0].union(near[1]))
    last = pieces[-1]
    ends = (pieces[0].bottom, last.bottom if count % 2 == 0 else last.top)

    # implants over every piece
    poly = pieces[0].poly.union(last.poly)
    drawing.rect("npc", poly.grown(rules["rpm.5"]))
    implant = poly.grown(rules["rpm.3"])
    short = rules["rpm.1a"] - implant.width
    if short > 0:
        implant = implant.grown(snap_up(short / 2, kit.GRID), 0)
    implant = drawing.rect(kit.RESISTORS[kind][-1], implant)

    # One psdm covers the tie too, because the gap between two would be under nsd.2.
    tap, tie = draw_tie(drawing, poly.left - rules["poly.9"], poly.bottom, poly.top)
    psdm = poly.grown(rules["rpm.4"]).union(tap.grown(rules["nsd.5a"]))
    drawing.rect("psdm", psdm)
    return Resistor(pieces, ends, tie, psdm.union(implant))
