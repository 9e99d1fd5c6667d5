# ---------------------------------------------------------------------------
# primitives/guarded.py: guarded device blocks and the row they sit in
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Box
from ..geometry.mos import draw_mos
from ..geometry.route import TRACK_PITCH, channel
from ..geometry.tap import draw_ring, guard_ring, ring_tie
from ..netlist import Subckt


@dataclasses.dataclass(frozen=True)
class Mos:
    """One transistor of a description: terminals d, g, s, b."""

    name: str
    kind: str
    w: float
    l: float
    fingers: int
    d: str
    g: str
    s: str
    b: str

    def line(self, cell, kit):
        cell.device(self.name, kit.MODELS[self.kind], [self.d, self.g, self.s, self.b],
                    W=float(self.w), L=float(self.l), nf=int(self.fingers))


class Primitive:
    """A cell drawn from its devices; the netlist comes from the same list."""

    def subckt(self, kit):
        cell = Subckt(self.name, list(self.ports))
        for mos in self.devices():
            mos.line(cell, kit)
        return cell


@dataclasses.dataclass
class Guard:
    """A device area that a closed ring on a named net must enclose."""

    what: str
    kind: str
    net: str
    area: Box = None


@dataclasses.dataclass
class Block:
    drawing: object
    pins: list                  # (net, met1 pad)
    shapes: dict                # category: [Box] for spacing between blocks
    guards: list
    x: float = 0.0
    y: float = 0.0
    mirrored: bool = False

    def moved(self, box):
        if self.mirrored:
            return Box(box.left, -box.top, box.right, -box.bottom).moved(self.x, self.y)
        return box.moved(self.x, self.y)

    def placed_pins(self):
        return [(net, self.moved(pad)) for net, pad in self.pins]

    def placed(self, category):
        return [self.moved(box) for box in self.shapes.get(category, [])]

    def outline(self):
        boxes = [box for values in self.shapes.values() for box in values]
        found = boxes[0]
        for box in boxes[1:]:
            found = found.union(box)
        return self.moved(found)


# Spacing between categories of two blocks, by rule name.
SPACINGS = [
    ("nwell", "nwell", "nwell.8"),
    ("nwell", "dnwell", "nwell.7"),
    ("dnwell", "dnwell", "dnwell.3"),
    ("ntap", "ptap", "difftap.20"),
    ("nwell", "ptap", "difftap.11"),
    ("ptap", "ptap", "difftap.3"),
]


def device_pins(mos, drawn):
    pins = [(mos.g, drawn.gate)]
    for index, column in enumerate(drawn.columns):
        pins.append((mos.s if index % 2 == 0 else mos.d, column))
    return pins


def device_block(parent, mos, ring_net):
    """A transistor in its own ring: ptap on the substrate for an nfet, ntap in its n-well for a pfet."""
    kit = parent.kit
    rules = kit.RULES
    drawing = parent.child(mos.name)
    drawn = draw_mos(drawing, mos.kind, mos.w, mos.l, mos.fingers, 0, 0)
    kind = "ntap" if mos.kind == "pfet" else "ptap"
    ring = guard_ring(drawing, drawn.extent, kind)
    pins = device_pins(mos, drawn) + [(ring_net, ring_tie(drawing, ring))]
    if kind == "ntap":
        nwell = drawing.rect("nwell", ring.outer.grown(rules["difftap.19"]))
        shapes = {"nwell": [nwell], "ntap": [ring.outer]}
    else:
        shapes = {"ptap": [ring.outer]}
    return Block(drawing, pins, shapes, [Guard(mos.name, kind, ring_net, drawn.extent)])


def isolation(drawing, inner):
    """n-well ring, its ntap ring and the deep n-well round a ptap ring, which becomes an isolated p-well.

    Returns the ntap ring and the outlines of the n-well and the deep n-well.
    """
    rules = drawing.kit.RULES
    hole = inner.outer.grown(rules["difftap.11"])
    tap_inside = rules["difftap.20"] - rules["difftap.11"]
    outer = guard_ring(drawing, hole.grown(tap_inside), "ntap", clearance=0)
    width = max(rules["nwell.5a"] + rules["nwell.6"], tap_inside + (outer.outer.right - outer.inner.right) + rules["difftap.19"])
    nwell = hole.grown(width)
    for side in (Box(nwell.left, nwell.bottom, nwell.right, hole.bottom), Box(nwell.left, hole.top, nwell.right, nwell.top),
                 Box(nwell.left, hole.bottom, hole.left, hole.top), Box(hole.right, hole.bottom, nwell.right, hole.top)):
        drawing.rect("nwell", side)
    dnwell = drawing.rect("dnwell", hole.grown(rules["nwell.6"]))
    return outer, nwell, dnwell


def isolated_block(parent, mos, well_net):
    """An nfet in an isolated p-well: ptap ring on its body, deep n-well, n-well ring tied to well_net."""
    drawing = parent.child(mos.name)
    drawn = draw_mos(drawing, mos.kind, mos.w, mos.l, mos.fingers, 0, 0)
    inner = guard_ring(drawing, drawn.extent, "ptap")
    outer, nwell, dnwell = isolation(drawing, inner)
    pins = device_pins(mos, drawn)
    pins += [(mos.b, ring_tie(drawing, inner)), (well_net, ring_tie(drawing, outer))]
    shapes = {"nwell": [nwell], "dnwell": [dnwell], "ntap": [outer.outer]}
    guards = [Guard(mos.name, "ptap", mos.b, drawn.extent), Guard(f"{mos.name} well", "ntap", well_net, inner.outer)]
    return Block(drawing, pins, shapes, guards)


def gap(kit, placed, block):
    """The smallest x offset of a block's origin that keeps every spacing to every block already placed."""
    need = None
    for first, second, rule in SPACINGS:
        for a_name, b_name in ((first, second), (second, first)):
            for other in placed:
                for a in other.placed(a_name):
                    for b in block.shapes.get(b_name, []):
                        offset = a.right + kit.RULES[rule] - b.left
                        need = offset if need is None else max(need, offset)
    return need


def row_cell(top, blocks, order, ring_net, ports):
    """Blocks side by side, a routing channel below, one ptap ring round all, hvi over all."""
    kit = top.kit
    rules = kit.RULES
    for index, block in enumerate(blocks):
        if index:
            block.x = gap(kit, blocks[:index], block)
        top.place(block.drawing, block.x, block.y)

    pins = [pin for block in blocks for pin in block.placed_pins()]
    lowest = min(pad.bottom for _, pad in pins)
    tracks_top = lowest - 0.5
    count = len({net for net, _ in pins} | {ring_net})
    outline, inside = surround(kit, blocks, tracks_top - count * TRACK_PITCH - 0.3)
    outer = draw_ring(top, inside, "ptap")
    pins.append((ring_net, ring_tie(top, outer, "bottom left")))
    tracks = channel(top, pins, order, tracks_top)
    top.rect("hvi", outer.outer.grown(kit.HVI_MARGIN))
    # Inner nets are labelled too, so that benches can probe them and the ring check can name them.
    missing = set(ports) - set(tracks)
    if missing:
        raise ValueError(f"{top.name}: no track carries the ports {sorted(missing)}")
    for net, track in tracks.items():
        top.label("met2", net, track.left + 0.16, (track.bottom + track.top) / 2)
    guards = [Guard(guard.what, guard.kind, guard.net, block.moved(guard.area)) for block in blocks for guard in block.guards]
    guards.append(Guard("cell", "ptap", ring_net, outline))
    return guards, tracks


# Diffusion edge of one device to the origin of the next in a shared well: clears the
# next device's gate strap, gate pad and drop from the last column of the one before.
SHARED_STEP = 0.70


def well_block(parent, name, devices, net, corner="bottom right"):
    """pfets side by side in one n-well on a net, inside one ntap ring tied to that net."""
    rules = parent.kit.RULES
    drawing = parent.child(name)
    pins, area, x = [], None, 0.0
    for mos in devices:
        if mos.kind != "pfet" or mos.b != net:
            raise ValueError(f"{name}: {mos.name} is not a pfet with its body on {net}")
        drawn = draw_mos(drawing, mos.kind, mos.w, mos.l, mos.fingers, x, 0)
        pins += device_pins(mos, drawn)
        area = drawn.extent if area is None else area.union(drawn.extent)
        x = drawn.diff.right + SHARED_STEP
    ring = guard_ring(drawing, area, "ntap")
    pins.append((net, ring_tie(drawing, ring, corner)))
    nwell = drawing.rect("nwell", ring.outer.grown(rules["difftap.19"]))
    return Block(drawing, pins, {"nwell": [nwell], "ntap": [ring.outer]}, [Guard(name, "ntap", net, area)])


def surround(kit, blocks, floor=None):
    """(outline, inside edge of a ptap ring) round placed blocks, keeping every spacing from their wells and taps.

    A floor takes the inside edge down to it, below the blocks, for a routing channel.
    """
    rules = kit.RULES
    outline = blocks[0].outline()
    for block in blocks[1:]:
        outline = outline.union(block.outline())
    # Implants of the block's ring and the outer ring keep their spacing.
    outline = outline.grown(rules["nsd.2"] + 2 * rules["nsd.5a"])
    inside = outline if floor is None else Box(outline.left, floor, outline.right, outline.top)
    for block in blocks:
        for box in block.placed("ntap"):
            inside = inside.union(box.grown(rules["difftap.20"]))
        for box in block.placed("nwell"):
            inside = inside.union(box.grown(rules["difftap.11"]))
    return outline, inside
