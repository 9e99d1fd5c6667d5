# ---------------------------------------------------------------------------
# blocks/assembly.py: cells placed in two rows around a routing channel
# ---------------------------------------------------------------------------
import dataclasses

import klayout.db as db

from ..geometry.drawing import Box, snap, snap_up
from ..primitives.guarded import Guard

# Routing between the parts: met3 risers (met4 from a MIM top plate) and met2 tracks.
RISER_WIDTH = 0.33
RISER_PITCH = 0.70
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.60
PART_GAP = 2.0          # between neighbouring parts of a row
CHANNEL_MARGIN = 1.6    # from a part outline to the nearest track; a MIM plate needs 1.34 um (capm.11)
# Metals a part's pin may be labelled on: a met2 pad, a MIM bottom plate or top sheet.
RISERS = ("met2", "met3", "met4")


@dataclasses.dataclass
class Pin:
    port: str
    net: str
    metal: str
    x: float                # label point, in the part's coordinates
    y: float
    reach: tuple            # x range where a via stack fits on the pin's metal


@dataclasses.dataclass
class Placed:
    instance: str
    cell: object
    outline: Box
    pins: list
    guards: list
    row: str                # "upper" or "lower"
    x: float = 0.0
    y: float = 0.0

    def moved(self, box):
        return box.moved(self.x, self.y)


def metal_reach(kit, region, x, y):
    """The x range along a metal shape at height y where a via pad fits, or the point alone."""
    dbu = kit.DBU
    half = 0.14
    strip = db.Region(db.Box(round((x - 200) / dbu), round((y - half) / dbu), round((x + 200) / dbu), round((y + half) / dbu)))
    for polygon in (region & strip).merged().each():
        box = polygon.bbox().to_dtype(dbu)
        if box.left <= x <= box.right and box.height() >= 2 * half - 1e-6:
            if box.width() >= 0.5:
                return (box.left + 0.2, box.right - 0.2)
    return (x, x)


def part_net(instance, part, nets, net):
    """The block's net for a net of a placed part: its own for a port, else one named after the instance."""
    return nets[net] if net in part.ports else f"{instance}_{net}"


def import_part(top, instance, part, nets, row):
    """A copy of a part's drawing in the top layout, its port labels taken off as pins.

    Labels of the part's inner nets stay, renamed after the instance.
    """
    kit = top.kit
    layout = top.layout
    drawing, guards = part.draw(kit)
    cell = layout.create_cell(f"{top.name}_{instance}")
    cell.copy_tree(drawing.cell)
    cell.flatten(True)

    pins = []
    for metal, label in kit.LABELS.items():
        layer = layout.layer(*kit.LAYERS[label])
        region = db.Region(cell.shapes(layout.layer(*kit.LAYERS[metal]))).merged()
        texts = [shape for shape in cell.shapes(layer).each() if shape.is_text()]
        for shape in texts:
            text = shape.text_string
            if text in part.ports:
                if metal not in RISERS:
                    raise ValueError(f"{top.name}: {instance} ({part.name}) labels {text} on {metal}; "
                                     f"a pin must be on {', '.join(RISERS)}")
                point = shape.dtext
                x, y = point.x, point.y
                pins.append(Pin(text, nets[text], metal, x, y, metal_reach(kit, region, x, y)))
                cell.shapes(layer).erase(shape)
            else:
                shape.text = db.Text(f"{instance}_{text}", shape.text.trans)
    found = {pin.port for pin in pins}
    missing = [port for port in part.ports if port not in found]
    if missing:
        raise ValueError(f"{top.name}: {instance} ({part.name}) labels no pin for {', '.join(missing)}")

    moved = [Guard(f"{instance} {guard.what}", guard.kind, part_net(instance, part, nets, guard.net), guard.area)
             for guard in guards]
    box = cell.dbbox()
    outline = Box(box.left, box.bottom, box.right, box.top)
    # one pin a port, the one nearest the channel
    chosen = {}
    for pin in pins:
        best = chosen.get(pin.port)
        if best is None or (pin.y < best.y if row == "upper" else pin.y > best.y):
            chosen[pin.port] = pin
    return Placed(instance, cell, outline, list(chosen.values()), moved, row)


def riser_positions(parts, grid):
    """{(instance, port): x}, every riser at least RISER_PITCH from every other."""
    wanted = []
    for part in parts:
        for pin in part.pins:
            low, high = pin.reach
            wanted.append((high - low, part, pin, low + part.x, high + part.x, pin.x + part.x))
    wanted.sort(key=lambda item: (item[0], item[5]))
    steps = [0.0] + [sign * k * 0.05 for k in range(1, 4000) for sign in (1, -1)]
    taken, found = [], {}
    for _, part, pin, low, high, centre in wanted:
        for step in steps:
            x = snap(centre + step, grid)
            if low - 1e-9 <= x <= high + 1e-9 and all(abs(x - other) >= RISER_PITCH - 1e-9 for other in taken):
                break
        else:
            raise ValueError(f"no room for a riser from {part.instance} {pin.port}")
        taken.append(x)
        found[(part.instance, pin.port)] = x
    return found


def pack(spans):
    """{net: row}, tracks of one row at least 0.3 um apart end to end."""
    rows, ends = {}, []
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        left, right = spans[net]
        for index, end in enumerate(ends):
            if end + 0.3 <= left:
                ends[index] = right
                break
        else:
            index = len(ends)
            ends.append(right)
        rows[net] = index
    return rows, len(ends)


def place_row(parts, grid, x=0.0):
    for part in parts:
        part.x = snap(x - part.outline.left, grid)
        x = part.x + part.outline.right + PART_GAP


def via(top, layer, x, y, lower, upper):
    """One cut on a layer at (x, y) with pads on the metals below and above it."""
    rules = top.kit.RULES
    sizes = {"via2": (rules["via2.1a"], rules["via2.5"], rules["m3.4"]), "via3": (rules["via3.1"], rules["via3.5"], rules["m4.3"])}
    size, below, above = sizes[layer]
    cut = top.rect(layer, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.rect(lower, cut.grown(below))
    top.rect(upper, cut.grown(above))


def assemble(top, upper, lower):
    """Two rows of parts around a channel of met2 tracks, one riser from every pin; returns ({net: track}, guards)."""
    grid = top.kit.GRID
    parts = upper + lower
    place_row(upper, grid)
    place_row(lower, grid)
    xs = riser_positions(parts, grid)
    spans = {}
    for part in parts:
        for pin in part.pins:
            x = xs[(part.instance, pin.port)]
            left, right = spans.get(pin.net, (x, x))
            spans[pin.net] = (min(left, x), max(right, x))
    rows, count = pack({net: (left - 0.3, right + 0.3) for net, (left, right) in spans.items()})

    # rows: the upper row stands on y = 0, the channel below it, the lower row under that
    for part in upper:
        part.y = -part.outline.bottom
    channel_top = -CHANNEL_MARGIN
    channel_bottom = channel_top - count * TRACK_PITCH
    for part in lower:
        part.y = snap(channel_bottom - CHANNEL_MARGIN - part.outline.top, grid)
    for part in parts:
        top.cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(part.x, part.y)))

    tracks = {}
    for net, row in rows.items():
        y = channel_top - TRACK_PITCH / 2 - row * TRACK_PITCH
        left, right = spans[net]
        tracks[net] = top.rect("met2", Box(left - 0.3, y - TRACK_WIDTH / 2, right + 0.3, y + TRACK_WIDTH / 2))

    for part in parts:
        for pin in part.pins:
            x = xs[(part.instance, pin.port)]
            y = pin.y + part.y
            track = tracks[pin.net]
            track_y = (track.bottom + track.top) / 2
            edge = channel_top if part.row == "upper" else channel_bottom
            if pin.metal == "met2":
                via(top, "via2", x, y, "met2", "met3")
            start = y
            if pin.metal == "met4":
                half = RISER_WIDTH / 2
                top.rect("met4", Box(x - half, min(y, edge), x + half, max(y, edge)))
                via(top, "via3", x, edge, "met3", "met4")
                start = edge
            half = RISER_WIDTH / 2
            low, high = min(start, track_y) - half, max(start, track_y) + half
            # A short riser grows into the channel to keep the met3 area of m3.6.
            short = snap_up(top.kit.RULES["m3.6"] / RISER_WIDTH - (high - low), grid)
            if short > 0:
                low, high = (low - short, high) if part.row == "upper" else (low, high + short)
            top.rect("met3", Box(x - half, low, x + half, high))
            via(top, "via2", x, track_y, "met2", "met3")

    guards = []
    for part in parts:
        guards += [Guard(guard.what, guard.kind, guard.net, part.moved(guard.area)) for guard in part.guards]
    return tracks, guards
