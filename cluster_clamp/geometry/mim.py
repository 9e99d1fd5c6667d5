# ---------------------------------------------------------------------------
# geometry/mim.py: MIM unit capacitors, tracks and edge strips
# ---------------------------------------------------------------------------
import dataclasses

from .contacts import cut_array
from .drawing import Box, snap_up

STRIP_WIDTH = 0.50
STUB_HEIGHT = 1.00


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Dimensions of a MIM array in um, all taken from the kit's rules."""

    plate_gap: float        # capm to capm on two bottom plates
    keepout: float          # capm to unrelated met3
    enclosure: float        # met3 plate beyond capm
    top_inset: float        # capm beyond its via3
    via2_clear: float       # via2 to capm
    top_track: float        # met4 track wide enough for one via3
    top_space: float
    bottom_track: float     # met2 track wide enough for one via2
    bottom_space: float
    strip: float            # met3 strip along the array edge
    strip_space: float

    @property
    def bottom_pitch(self):
        return round(self.bottom_track + self.bottom_space, 6)

    @property
    def top_pitch(self):
        return round(self.top_track + self.top_space, 6)


def sizes(kit):
    rules = kit.RULES

    def up(value):
        return snap_up(value, kit.GRID)

    bottom_track = rules["via2.1a"] + 2 * rules["via2.4"]
    strip = max(rules["m3.1"], rules["via3.1"] + 2 * rules["via3.5"], rules["via2.1a"] + 2 * rules["m3.4"], STRIP_WIDTH)
    # Magic's full rules keep unrelated met3 capm.2b + capm.3 from a capm, well past capm.11.
    return Sizes(
        plate_gap    = up(max(rules["capm.2a"], rules["capm.2b"] + 2 * rules["capm.3"])),
        keepout      = up(max(rules["capm.11"], rules["capm.2b"] + rules["capm.3"])),
        enclosure    = rules["capm.3"],
        top_inset    = rules["capm.4"],
        via2_clear   = rules["capm.8"],
        top_track    = up(max(rules["m4.1"], rules["via3.1"] + 2 * rules["m4.3"])),
        top_space    = max(rules["m4.2"], rules["m4.5b"]),
        bottom_track = up(max(rules["m2.1"], bottom_track)),
        bottom_space = up(max(rules["m2.2"], rules["via2.2"] - 2 * rules["via2.4"])),
        strip        = up(strip),
        strip_space  = max(rules["m3.2"], rules["m3.3d"]),
    )


# ---- channel widths --------------------------------------------------------
def top_channel(size, tracks):
    """Room from one column's capm to the next for met4 tracks kept clear of both top plates."""
    return round((tracks + 1) * size.top_space + tracks * size.top_track, 6)


def bottom_channel(kit, size, tracks):
    """Room for met2 tracks under a plate's edge, with the next capm clear of that edge."""
    rules = kit.RULES
    last = size.via2_clear + (tracks - 1) * size.bottom_pitch + rules["via2.1a"]
    return round(last + rules["m3.4"] + size.keepout, 6)


def bottom_track_left(kit, size, capm_right, index):
    """Left edge of a met2 track, so that its via2 keeps clear of the capm on its left."""
    return round(capm_right + size.via2_clear - kit.RULES["via2.4"] + index * size.bottom_pitch, 6)


def plate_edge(kit, size, capm_right, tracks):
    """Right edge of a column's plates, just past the via2 on its farthest track."""
    rules = kit.RULES
    return round(bottom_track_left(kit, size, capm_right, tracks - 1) + size.bottom_track - rules["via2.4"] + rules["m3.4"], 6)


# ---- units -----------------------------------------------------------------
def draw_unit(drawing, capm, plate_right):
    """One capacitor: met3 bottom plate, capm, via3 array and met4 top pad. Returns (plate, pad)."""
    size = sizes(drawing.kit)
    rules = drawing.kit.RULES
    plate = drawing.rect("met3", Box(capm.left - size.enclosure, capm.bottom - size.enclosure,
                                     max(plate_right, capm.right + size.enclosure), capm.top + size.enclosure))
    drawing.rect("capm", capm)
    cut_array(drawing, "via3", capm.grown(-size.top_inset), rules["via3.1"], rules["via3.2"])
    pad = drawing.rect("met4", capm)
    return plate, pad


def plate_vias(drawing, track, plate):
    """via2 from a met2 track up to the plate above it."""
    rules = drawing.kit.RULES
    room = Box(track.left + rules["via2.4"], plate.bottom + rules["m3.4"], track.right - rules["via2.4"], plate.top - rules["m3.4"])
    return cut_array(drawing, "via2", room, rules["via2.1a"], rules["via2.2"])


def strip_vias(drawing, track, strip, layer):
    """via2 (met2 track) or via3 (met4 track) where a track crosses its own strip."""
    rules = drawing.kit.RULES
    if layer == "met4":
        room = Box(track.left + rules["m4.3"], strip.bottom + rules["via3.5"], track.right - rules["m4.3"], strip.top - rules["via3.5"])
        return cut_array(drawing, "via3", room, rules["via3.1"], rules["via3.2"])
    room = Box(track.left + rules["via2.4"], strip.bottom + rules["via2.5"], track.right - rules["via2.4"], strip.top - rules["via2.5"])
    return cut_array(drawing, "via2", room, rules["via2.1a"], rules["via2.2"])
