# ---------------------------------------------------------------------------
# geometry/fingers.py: rows of gates on shared diffusion, strapped
# ---------------------------------------------------------------------------
import dataclasses

from .contacts import met2_pin, via_pad
from .drawing import Box, snap_up
from .mos import COLUMN_METAL, column_width, draw_column
from .route import TRACK_PITCH, TRACK_WIDTH

# Vertical met1 risers beside the rows: the first one's centre from the
# diffusion edge, and their pitch, at which the met2 pins on top of them
# keep their spacing side by side.
RISER_START = 0.50
RISER_PITCH = 0.76
# Clearance between the facing gate heads of two rows.
ROW_GAP = 0.40
# Tracks on the side of a row without gate heads start this far out.
TRACK_CLEAR = 0.30
# Gate pins sit in one row above everything else.
PIN_CLEAR = 0.45
# Track ends beyond their outermost via.
OVERHANG = 0.30


def level_pitch(kit):
    return kit.RULES["licon.1"] + kit.RULES["li.3"]


def head_depth(kit, levels):
    """Distance from the diffusion edge to the far side of the npc over the gate heads of the given levels."""
    rules = kit.RULES
    if not levels:
        return rules["poly.8"]
    return rules["licon.9"] + (levels - 1) * level_pitch(kit) + rules["licon.1"] + rules["licon.15"]


@dataclasses.dataclass
class DrawnRow:
    diff: Box
    extent: Box
    gates: list          # poly over the diffusion, left to right
    columns: list        # met1 strip of each column
    straps: dict         # gate net: li1 strap


def draw_row(drawing, kind, finger, l, row, heads, x, y):
    """One diffusion with the row's gates; each gate net's heads on (side, level) joined by a li1 strap."""
    kit = drawing.kit
    rules = kit.RULES
    column = column_width(kit)
    count = len(row.fingers)
    if len(row.columns) != count + 1:
        raise ValueError(f"a row of {count} gates needs {count + 1} column nets, not {len(row.columns)}")
    diff = drawing.rect("diff", Box(x, y, x + (count + 1) * column + count * l, y + finger))

    levels = {}
    for net, (side, level) in heads.items():
        if side not in ("below", "above") or level < 1:
            raise ValueError(f"gate heads of {net} must sit below or above at level 1 or more, not {side} {level}")
        if levels.setdefault((side, level), net) != net:
            raise ValueError(f"gate heads of {levels[(side, level)]} and {net} would share one strap")

    gates, poly, by_net = [], [], {}
    half = rules["licon.1"] / 2
    step = level_pitch(kit)
    for index, gate in enumerate(row.fingers):
        if gate.net not in heads:
            raise ValueError(f"no gate head place is given for {gate.net}")
        side, level = heads[gate.net]
        left = x + column + index * (l + column)
        centre = left + l / 2
        if side == "below":
            head_top = y - rules["licon.9"] - (level - 1) * step
            head = Box(centre - half, head_top - rules["licon.1"], centre + half, head_top)
            strip = Box(left, head.bottom - rules["licon.8a"], left + l, y + finger + rules["poly.8"])
        else:
            head_bottom = y + finger + rules["licon.9"] + (level - 1) * step
            head = Box(centre - half, head_bottom, centre + half, head_bottom + rules["licon.1"])
            strip = Box(left, y - rules["poly.8"], left + l, head.top + rules["licon.8a"])
        poly.append(drawing.rect("poly", strip))
        by_net.setdefault(gate.net, []).append(drawing.rect("licon", head))
        gates.append(Box(left, y, left + l, y + finger))

    straps, npc = {}, []
    for net, cuts in by_net.items():
        straps[net] = drawing.rect("li1", Box(cuts[0].left - rules["li.5"], cuts[0].bottom, cuts[-1].right + rules["li.5"], cuts[0].top))
    for side in ("below", "above"):
        cuts = [cut for net, found in by_net.items() if heads[net][0] == side for cut in found]
        if cuts:
            area = Box(min(c.left for c in cuts), min(c.bottom for c in cuts), max(c.right for c in cuts), max(c.top for c in cuts))
            npc.append(drawing.rect("npc", area.grown(rules["licon.15"])))

    columns = [draw_column(drawing, x + column / 2 + index * (l + column), y, finger) for index in range(count + 1)]

    drawing.rect("psdm" if kind == "pfet" else "nsdm", diff.grown(rules["nsd.5a"]))
    if kind == "nfet":
        hvntm = diff.grown(rules["hvntm.3"])
        drawing.rect("hvntm", hvntm.grown(0, max(0, (rules["hvntm.1"] - hvntm.height) / 2)))
    extent = diff
    for box in poly + npc + list(straps.values()):
        extent = extent.union(box)
    return DrawnRow(diff, extent, gates, columns, straps)


@dataclasses.dataclass
class Track:
    net: str
    y: float
    left: float
    right: float


class MatchedRows:
    """Rows of fingers stacked upwards, every net brought to met2.

    Column nets run on a met2 track of each row, over the diffusion ("over") or
    beyond its upper gate heads ("above"), and rows are joined by met1 risers right
    of the rows. Gate straps reach met1 risers left of the rows; a gate net with a
    track of its own joins it there, and any other gate net gets a met2 pin at the
    top of its riser. When body, the net of the ring round the rows, is a column
    net, it gets no right riser, and finish() ties the ring to its tracks instead.
    """

    def __init__(self, drawing, kind, finger, l, rows, heads, tracks="over", body=None):
        if tracks not in ("over", "above"):
            raise ValueError(f"tracks run over or above the diffusion, not {tracks}")
        kit = drawing.kit
        self.drawing, self.kit, self.rows = drawing, kit, rows
        self.drawn, self.tracks, self.labels = [], [], {}
        self.place = tracks

        y = 0.0
        for index, (row, sides) in enumerate(zip(rows, heads)):
            drawn = draw_row(drawing, kind, finger, l, row, sides, 0.0, y)
            self.drawn.append(drawn)
            nets = list(dict.fromkeys(row.columns))
            self.tracks.append(self.row_tracks(drawn, row, nets, sides))
            if index + 1 < len(rows):
                above = max([max(drawn.extent.top, *(t.y for t in self.tracks[-1])) + TRACK_WIDTH / 2 - drawn.diff.top,
                             head_depth(kit, self.levels(sides, "above"))])
                below = head_depth(kit, self.levels(heads[index + 1], "below"))
                y = snap_up(drawn.diff.top + above + ROW_GAP + below, kit.GRID)

        first = self.drawn[0].diff
        self.left, self.right = first.left, first.right
        self.gate_nets = list(dict.fromkeys(net for sides in heads for net in sides))
        self.column_nets = list(dict.fromkeys(net for row in rows for net in row.columns))
        top = max(max(drawn.extent.top for drawn in self.drawn), max(t.y for row in self.tracks for t in row) + TRACK_WIDTH / 2)
        self.pin_base = top + PIN_CLEAR
        self.body = body if body in self.column_nets else None
        self.risers = {}
        self.left_risers()
        self.right_risers()
        self.extent = self.drawn[0].extent
        for drawn in self.drawn[1:]:
            self.extent = self.extent.union(drawn.extent)
        for net, box in self.risers.items():
            self.extent = self.extent.union(box)

    @staticmethod
    def levels(sides, side):
        return max((level for where, level in sides.values() if where == side), default=0)

    def row_tracks(self, drawn, row, nets, sides):
        """One track a column net, with a via on every column of the net."""
        kit = self.kit
        rules = kit.RULES
        if self.place == "over":
            low = max(strip.bottom for strip in drawn.columns) + rules["via.5a"] + rules["via.1a"] / 2
            high = min(strip.top for strip in drawn.columns) - rules["via.5a"] - rules["via.1a"] / 2
            span = (len(nets) - 1) * TRACK_PITCH
            if high - low < span - 1e-9:
                raise ValueError(f"a finger of {drawn.diff.height:g} um holds no {len(nets)} tracks over its diffusion")
            ys = [round((low + high) / 2 - span / 2 + index * TRACK_PITCH, 3) for index in range(len(nets))]
        else:
            base = drawn.diff.top + head_depth(kit, self.levels(sides, "above")) + TRACK_CLEAR + TRACK_WIDTH / 2
            ys = [round(base + index * TRACK_PITCH, 3) for index in range(len(nets))]
        found = []
        for net, y in zip(nets, ys):
            xs = []
            for column_net, strip in zip(row.columns, drawn.columns):
                if column_net != net:
                    continue
                x = (strip.left + strip.right) / 2
                # The riser overlaps its column by two grid steps, so that the two merge.
                if self.place == "above":
                    self.drawing.rect("met1", Box(strip.left, strip.top - 2 * kit.GRID, strip.right, y))
                via_pad(self.drawing, x, y)
                xs.append(x)
            found.append(Track(net, y, min(xs) - OVERHANG, max(xs) + OVERHANG))
        return found

    def tracks_of(self, net):
        return [track for row in self.tracks for track in row if track.net == net]

    def left_risers(self):
        """A met1 riser a gate net: a mcon on each of its straps, a via on each track of its net, else a pin on top."""
        rules = self.kit.RULES
        half = rules["ct.1"] / 2
        for index, net in enumerate(self.gate_nets):
            x = round(self.left - RISER_START - index * RISER_PITCH, 3)
            ys = []
            for drawn in self.drawn:
                strap = drawn.straps.get(net)
                if strap is None:
                    continue
                y = (strap.bottom + strap.top) / 2
                self.drawing.rect("li1", Box(x - half - rules["li.5"], strap.bottom, strap.right, strap.top))
                self.drawing.rect("mcon", Box(x - half, y - half, x + half, y + half))
                ys.append(y)
            for track in self.tracks_of(net):
                track.left = min(track.left, x - OVERHANG)
                via_pad(self.drawing, x, track.y)
                ys.append(track.y)
            if not self.tracks_of(net):
                y = self.pin_base
                met2_pin(self.drawing, net, x, y)
                self.labels[net] = (x, y)
                ys.append(y)
            low, high = min(ys), max(ys)
            self.risers[net] = self.drawing.rect("met1", Box(x - COLUMN_METAL / 2, low - half - rules["m1.5"],
                                                             x + COLUMN_METAL / 2, high + half + rules["m1.5"]))

    def right_risers(self):
        """A met1 riser joining the tracks of each column net across the rows, but for the body's net."""
        rules = self.kit.RULES
        if len(self.rows) < 2:
            return
        for index, net in enumerate(net for net in self.column_nets if net != self.body):
            x = round(self.right + RISER_START + index * RISER_PITCH, 3)
            tracks = self.tracks_of(net)
            for track in tracks:
                track.right = max(track.right, x + OVERHANG)
                via_pad(self.drawing, x, track.y)
            low, high = min(t.y for t in tracks), max(t.y for t in tracks)
            self.risers[f"{net} right"] = self.drawing.rect("met1", Box(
                x - COLUMN_METAL / 2, low - rules["via.5a"] - rules["via.1a"] / 2,
                x + COLUMN_METAL / 2, high + rules["via.5a"] + rules["via.1a"] / 2))

    def finish(self, tie=None):
        """The body tie's met1 up to the tracks of the body's net, the tracks and their labels.

        tie is the met1 pad of the body ring's tie at its bottom right corner, needed
        when the body's net is a column net.
        """
        rules = self.kit.RULES
        if (tie is None) != (self.body is None):
            raise ValueError("a body on a column net needs its ring's tie, and only then")
        if tie is not None:
            tracks = self.tracks_of(self.body)
            x = round((tie.left + tie.right) / 2, 3)
            for track in tracks:
                track.right = max(track.right, x + OVERHANG)
                via_pad(self.drawing, x, track.y)
            high = max(t.y for t in tracks) + rules["via.5a"] + rules["via.1a"] / 2
            self.drawing.rect("met1", Box(x - COLUMN_METAL / 2, tie.bottom, x + COLUMN_METAL / 2, high))
        for row in self.tracks:
            for track in row:
                self.drawing.rect("met2", Box(track.left, track.y - TRACK_WIDTH / 2, track.right, track.y + TRACK_WIDTH / 2))
        for net in self.column_nets:
            if net not in self.labels:
                track = self.tracks_of(net)[0]
                self.labels[net] = (track.left + 0.2, track.y)
                self.drawing.label("met2", net, track.left + 0.2, track.y)
        return self.labels
