# ---------------------------------------------------------------------------
# geometry/tap.py: tap rings, well ties and met1 drops
# ---------------------------------------------------------------------------
import dataclasses

from .contacts import cut_array, via_pad
from .drawing import Box

TAP_WIDTH = 0.29


@dataclasses.dataclass
class Ring:
    kind: str
    inner: Box
    outer: Box

    @property
    def centre_line(self):
        return self.inner.grown(TAP_WIDTH / 2)


def sides(inner, outer):
    """The four sides of a ring between two boxes."""
    return [Box(outer.left, outer.bottom, outer.right, inner.bottom),
            Box(outer.left, inner.top, outer.right, outer.top),
            Box(outer.left, inner.bottom, inner.left, inner.top),
            Box(inner.right, inner.bottom, outer.right, inner.top)]


def draw_ring(drawing, inner, kind, skip_contacts=()):
    """A closed tap ring whose inside edge is the given box, with licon and li1 all round."""
    rules = drawing.kit.RULES
    conductor = drawing.kit.RING_CONDUCTOR
    outer = inner.grown(TAP_WIDTH)
    for side in sides(inner, outer):
        drawing.rect("tap", side)
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = rules["nsd.5a"]
    for side in sides(inner.grown(-enclosure), outer.grown(enclosure)):
        drawing.rect(implant, side)

    # contacts along the centre of each side, clear of the corners
    edge = (TAP_WIDTH - rules["licon.1"]) / 2
    corner = TAP_WIDTH + rules["licon.2"] - edge
    rows = [Box(outer.left + corner, outer.bottom + edge, outer.right - corner, inner.bottom - edge),
            Box(outer.left + corner, inner.top + edge, outer.right - corner, outer.top - edge),
            Box(outer.left + edge, outer.bottom + corner, inner.left - edge, outer.top - corner),
            Box(inner.right + edge, outer.bottom + corner, outer.right - edge, outer.top - corner)]
    for index, row in enumerate(rows):
        if index not in skip_contacts:
            cut_array(drawing, "licon", row, rules["licon.1"], rules["licon.2"])
    for side in sides(inner.grown(edge), outer.grown(-edge)):
        drawing.rect(conductor, side)
    return Ring(kind, inner, outer)


def guard_ring(drawing, area, kind, clearance=None):
    """A ptap or ntap ring whose inside edge keeps a clearance (the kit's by default) from an area."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"a guard ring is a ptap or an ntap ring, not {kind}")
    clearance = drawing.kit.RING_CLEARANCE if clearance is None else clearance
    return draw_ring(drawing, area.grown(clearance), kind)


def ring_tie(drawing, ring, corner="bottom right"):
    """An mcon on the ring's conductor at one corner; returns its met1 pad."""
    rules = drawing.kit.RULES
    line = ring.centre_line
    x = line.right if "right" in corner else line.left
    y = line.bottom if "bottom" in corner else line.top
    half = rules["ct.1"] / 2
    cut = drawing.rect("mcon", Box(x - half, y - half, x + half, y + half))
    return drawing.rect("met1", cut.grown(rules["m1.4"], rules["m1.5"]))


DROP_WIDTH = 0.26


def drop(drawing, pad, track_y):
    """met1 from a pad straight down (or up) to a met2 track, with the via; returns the met2 pad."""
    x = (pad.left + pad.right) / 2
    half = DROP_WIDTH / 2
    low, high = min(pad.bottom, track_y), max(pad.top, track_y)
    drawing.rect("met1", Box(x - half, low, x + half, high))
    return via_pad(drawing, x, track_y)[1]
