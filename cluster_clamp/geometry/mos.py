# ---------------------------------------------------------------------------
# geometry/mos.py: g5v0d10v5 MOS transistor generator
# ---------------------------------------------------------------------------
import dataclasses

from .contacts import cut_array, mcon_pad
from .drawing import Box, snap_up

# Width of the met1 strip up each source and drain column.
COLUMN_METAL = 0.26


@dataclasses.dataclass
class Transistor:
    """A drawn device: its extent and the met1 of its terminals."""

    kind: str
    w: float
    l: float
    fingers: int
    diff: Box
    extent: Box
    columns: list          # met1 strips over the diffusion, source first
    gate: Box              # met1 pad on the gate strap
    gates: list            # poly gate rectangles over the diffusion


def check_size(kit, w, l, fingers):
    rules = kit.RULES
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers}")
    if l < kit.MIN_LENGTH:
        raise ValueError(f"L = {l} um is below the {kit.MIN_LENGTH} um minimum of the g5v0d10v5 devices")
    if w / fingers < max(rules["difftap.14"], 0.42):
        raise ValueError(f"W = {w} um over {fingers} fingers is below the 0.42 um finger width")
    for value, name in ((w / fingers, "finger width"), (l, "L")):
        if abs(round(value / kit.GRID) * kit.GRID - value) > 1e-9:
            raise ValueError(f"{name} {value} um is off the {kit.GRID} um grid")


def column_width(kit):
    """Source and drain columns are a whole number of two grid steps wide, so that their centres stay on the grid."""
    rules = kit.RULES
    return snap_up(max(rules["licon.11"] + rules["licon.1"] + rules["licon.5c"], rules["poly.7"]), 2 * kit.GRID)


def draw_column(drawing, centre, y, finger):
    """licon, li1, mcon and met1 up a source or drain column of a finger at y; returns the met1 strip."""
    rules = drawing.kit.RULES
    half = rules["licon.1"] / 2
    inside = Box(centre - half, y + rules["licon.5c"], centre + half, y + finger - rules["licon.5c"])
    cuts = cut_array(drawing, "licon", inside, rules["licon.1"], rules["licon.2"])
    low, high = min(c.bottom for c in cuts), max(c.top for c in cuts)
    strip = drawing.rect("li1", Box(centre - half, low - rules["li.5"], centre + half, high + rules["li.5"]))
    mcons = cut_array(drawing, "mcon", strip, rules["ct.1"], rules["ct.2"])
    low, high = min(c.bottom for c in mcons), max(c.top for c in mcons)
    return drawing.rect("met1", Box(centre - COLUMN_METAL / 2, low - rules["m1.5"], centre + COLUMN_METAL / 2, high + rules["m1.5"]))


def draw_mos(drawing, kind, w, l, fingers, x, y):
    """A transistor whose diffusion starts at (x, y); gates run up, gate contacts sit below."""
    kit = drawing.kit
    rules = kit.RULES
    check_size(kit, w, l, fingers)
    finger = round(w / fingers, 6)
    column = column_width(kit)
    length = (fingers + 1) * column + fingers * l
    diff = drawing.rect("diff", Box(x, y, x + length, y + finger))

    # gates and their contact heads below the diffusion
    head_top = y - rules["licon.9"]
    head_bottom = head_top - rules["licon.1"]
    gates, heads = [], []
    for k in range(fingers):
        left = x + column + k * (l + column)
        centre = left + l / 2
        gates.append(Box(left, y, left + l, y + finger))
        drawing.rect("poly", Box(left, head_bottom - rules["licon.8a"], left + l, y + finger + rules["poly.8"]))
        half = rules["licon.1"] / 2
        heads.append(drawing.rect("licon", Box(centre - half, head_bottom, centre + half, head_top)))
    npc = drawing.rect("npc", Box(heads[0].left, heads[0].bottom, heads[-1].right, heads[0].top).grown(rules["licon.15"]))

    # gate strap in li1, brought out to the left of the first column
    pad_x = x - 0.33
    strap = drawing.rect("li1", Box(pad_x - rules["ct.1"] / 2 - rules["li.5"], head_bottom,
                                    heads[-1].right + rules["li.5"], head_top))
    gate = mcon_pad(drawing, pad_x, (head_bottom + head_top) / 2, horizontal=True)

    # source and drain columns
    columns = [draw_column(drawing, x + column / 2 + k * (l + column), y, finger) for k in range(fingers + 1)]

    # implants
    implant = "psdm" if kind == "pfet" else "nsdm"
    drawing.rect(implant, diff.grown(rules["nsd.5a"]))
    if kind == "nfet":
        hvntm = diff.grown(rules["hvntm.3"])
        short = rules["hvntm.1"] - hvntm.height
        drawing.rect("hvntm", hvntm.grown(0, max(0, short / 2)))
    extent = diff.union(npc).union(strap).union(Box(x, head_bottom - rules["licon.8a"], x + length, y + finger + rules["poly.8"]))

    # well and thick-oxide marker
    if kind == "pfet":
        marker = drawing.rect("nwell", diff.grown(rules["difftap.17"])).union(extent)
    else:
        marker = extent
    drawing.rect("hvi", marker.grown(kit.HVI_MARGIN))
    return Transistor(kind, w, l, fingers, diff, extent, columns, gate, gates)
