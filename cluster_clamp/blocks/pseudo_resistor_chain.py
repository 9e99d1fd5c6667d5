# ---------------------------------------------------------------------------
# blocks/pseudo_resistor_chain.py: shared-well pseudo-resistor chain
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Box, Drawing
from ..geometry.mos import draw_mos
from ..geometry.channel import clashes, draw_channel, height, pack
from ..geometry.tap import TAP_WIDTH, draw_ring, guard_ring, ring_tie
from ..primitives.guarded import Block, Guard, Primitive, device_block, device_pins, gap, surround, well_block
from ..primitives.pseudo_resistor import PseudoResistor

# Clearance from the rows' met1 to the channel's tracks.
CHANNEL_MARGIN = 0.5

# Closest approach of two pockets' n-well rings, edge to edge, beyond difftap.3.
POCKET_GAP = 2.2


def pocket_row(parent, name, devices, well_net, xs):
    """nfets at the given x, each in an isolated p-well pocket of one deep n-well on well_net.

    Each pocket holds a ptap ring on the device's body; an ntap ring on well_net runs
    round each pocket in the n-well strips that separate them.
    """
    kit = parent.kit
    rules = kit.RULES
    drawing = parent.child(name)
    tap_inside = rules["difftap.20"] - rules["difftap.11"]
    pins, guards, holes, taps = [], [], [], []
    for mos, x in zip(devices, xs):
        drawn = draw_mos(drawing, mos.kind, mos.w, mos.l, mos.fingers, x, 0)
        inner = guard_ring(drawing, drawn.extent, "ptap")
        hole = inner.outer.grown(rules["difftap.11"])
        outer = guard_ring(drawing, hole.grown(tap_inside), "ntap", clearance=0)
        pins += device_pins(mos, drawn)
        pins += [(mos.b, ring_tie(drawing, inner, "bottom right")), (well_net, ring_tie(drawing, outer, "bottom left"))]
        guards += [Guard(mos.name, "ptap", mos.b, drawn.extent), Guard(f"{mos.name} well", "ntap", well_net, inner.outer)]
        holes.append(hole)
        taps.append(outer.outer)
    for first, second in zip(taps, taps[1:]):
        if second.left - first.right < POCKET_GAP - 1e-9:
            raise ValueError(f"{name}: pockets {first.right:.3f} and {second.left:.3f} um apart are too close")
    if any(hole.bottom != holes[0].bottom or hole.top != holes[0].top for hole in holes):
        raise ValueError(f"{name}: the pockets must share one height")

    # n-well round and between the pockets, deep n-well under all
    width = max(rules["nwell.5a"] + rules["nwell.6"], taps[0].right - holes[0].right + rules["difftap.19"])
    span = Box(holes[0].left, holes[0].bottom, holes[-1].right, holes[0].top)
    nwell = span.grown(width)
    drawing.rect("nwell", Box(nwell.left, nwell.bottom, nwell.right, span.bottom))
    drawing.rect("nwell", Box(nwell.left, span.top, nwell.right, nwell.top))
    edges = [nwell.left] + [edge for hole in holes for edge in (hole.left, hole.right)] + [nwell.right]
    for left, right in zip(edges[::2], edges[1::2]):
        drawing.rect("nwell", Box(left, span.bottom, right, span.top))
    dnwell = drawing.rect("dnwell", span.grown(rules["nwell.6"]))
    return Block(drawing, pins, {"nwell": [nwell], "dnwell": [dnwell], "ntap": taps}, guards)


@dataclasses.dataclass(frozen=True)
class PseudoResistorChain(Primitive):
    """Pseudo-resistor cells in series from A to B, drawn as one block.

    Cell k joins node k - 1 to node k. Its PB and the PA of cell k + 1 share the
    n-well of node k, and every follower MBI sits in a pocket of one deep n-well on VDD.
    """

    cells: int = 8
    chain_w: float = 8.0
    chain_l: float = 1.0
    chain_fingers: int = 2
    bias_w: float = 1.0
    bias_l: float = 1.0
    sink_w: float = 1.0
    sink_l: float = 2.0
    name: str = "pseudo_resistor_chain"
    ports = ("A", "B", "VBC", "VDD", "VSS")

    def check(self):
        if self.cells < 1:
            raise ValueError(f"{self.name}: a chain needs at least one cell, not {self.cells}")

    def nodes(self):
        """A, the inner nodes N1 .. N(cells - 1), and B."""
        self.check()
        return ["A", *(f"N{k}" for k in range(1, self.cells)), "B"]

    def devices(self):
        """The devices of the single cell, once for each cell, on the chain's nodes."""
        nodes = self.nodes()
        found = []
        for k in range(1, self.cells + 1):
            nets = {"A": nodes[k - 1], "B": nodes[k], "G": f"G{k}", "S": f"S{k}"}
            for mos in self.single().devices():
                found.append(dataclasses.replace(mos, name=f"{mos.name}{k}", **{
                    terminal: nets.get(getattr(mos, terminal), getattr(mos, terminal)) for terminal in "dgsb"}))
        return found

    def guards(self):
        found = [(f"well_{node}", "ntap", node) for node in self.nodes()]
        for k in range(1, self.cells + 1):
            found += [(f"MCS{k}", "ptap", "VSS"), (f"MBI{k}", "ptap", f"G{k}"), (f"MBI{k} well", "ntap", "VDD")]
        return found + [("cell", "ptap", "VSS")]

    # ---- layout ----------------------------------------------------------------
    def draw(self, kit):
        """Wells and sinks alternate along the upper row, the pockets run below, a channel between."""
        rules = kit.RULES
        top = Drawing(kit, self.name)
        nodes = self.nodes()
        devices = {mos.name: mos for mos in self.devices()}
        count = self.cells

        # upper row: the well of each node, with the sink of the next cell after it
        row, sinks = [], []
        for k, node in enumerate(nodes):
            members = ([devices[f"PB{k}"]] if k else []) + ([devices[f"PA{k + 1}"]] if k < count else [])
            row.append(well_block(top, f"well_{node}", members, node))
            if k < count:
                sinks.append(device_block(top, devices[f"MCS{k + 1}"], "VSS"))
                row.append(sinks[-1])
        for index, block in enumerate(row):
            if index:
                block.x = gap(kit, row[:index], block)
            top.place(block.drawing, block.x, block.y)
        upper = [pin for block in row for pin in block.placed_pins()]
        channel_top = min(pad.bottom for _, pad in upper) - CHANNEL_MARGIN
        well_bottom = min(box.bottom for block in row for box in block.placed("nwell"))

        # pockets under the sinks, flipped so that their pins face the channel
        pitch = sinks[1].x - sinks[0].x if count > 1 else 0.0
        pockets = pocket_row(top, "pockets", [devices[f"MBI{k}"] for k in range(1, count + 1)], "VDD",
                             [k * pitch for k in range(count)])
        pockets.mirrored = True

        # the outer ring's tie at its top left corner drops into the VSS track
        inside = surround(kit, row)[1]
        x, y = inside.left - TAP_WIDTH / 2, inside.top + TAP_WIDTH / 2
        half = rules["ct.1"] / 2
        tie = Box(x - half, y - half, x + half, y + half).grown(rules["m1.4"], rules["m1.5"])

        def sides():
            return ([(net, pad, "above") for net, pad in upper + [("VSS", tie)]]
                    + [(net, pad, "below") for net, pad in pockets.placed_pins()])

        def attempt(shift):
            """The channel's rows and its clashes with the pockets shifted along the row."""
            pockets.x, pockets.y = sinks[0].x + shift, 0.0
            try:
                rows = pack(kit, sides())
            except ValueError as error:
                return None, [str(error)]
            # the pins' highest edge sits under the channel, and the deep n-well keeps nwell.7
            bottom = channel_top - height(rows) - CHANNEL_MARGIN
            pockets.y = min(bottom - max(pad.top for _, pad in pockets.placed_pins()),
                            well_bottom - rules["nwell.7"] - max(box.top for box in pockets.placed("dnwell")))
            return rows, clashes(kit, sides(), rows, channel_top)

        tried = []
        for step in range(41):
            shift = round((step + 1) // 2 * 0.1 * (1 if step % 2 else -1), 6)
            rows, found = attempt(shift)
            if not found:
                break
            tried.append(found[0])
        else:
            raise ValueError(f"{self.name}: no pocket position clears the drops: {tried[0]}")
        top.place(pockets.drawing, pockets.x, pockets.y, mirrored=True)
        blocks = row + [pockets]

        outline, inside = surround(kit, blocks)
        outer = draw_ring(top, inside, "ptap")
        if ring_tie(top, outer, "top left") != tie:
            raise ValueError(f"{self.name}: the outer ring's tie moved after the channel was packed")
        drawn = draw_channel(top, sides(), rows, channel_top)
        top.rect("hvi", outer.outer.grown(kit.HVI_MARGIN))
        for net, track in drawn.items():
            top.label("met2", net, track.left + 0.16, (track.bottom + track.top) / 2)

        guards = [Guard(guard.what, guard.kind, guard.net, block.moved(guard.area)) for block in blocks for guard in block.guards]
        guards.append(Guard("cell", "ptap", "VSS", outline))
        print(self.report(kit, top))
        return top, guards

    def single(self):
        """One pseudo_resistor cell drawn alone with the chain's device sizes."""
        return PseudoResistor(self.chain_w, self.chain_l, self.chain_fingers, self.bias_w, self.bias_l,
                              self.sink_w, self.sink_l, name=f"{self.name}_single")

    def report(self, kit, drawing):
        """The block's area per cell against one cell of the same sizes drawn alone."""
        box = drawing.cell.dbbox()
        single_drawing, _ = self.single().draw(kit)
        alone = single_drawing.cell.dbbox()
        area, single = box.width() * box.height(), alone.width() * alone.height()
        return (f"{self.name}: {box.width():.2f} x {box.height():.2f} um, {area:.1f} um2, {area / self.cells:.1f} um2 "
                f"per cell against {single:.1f} um2 for one pseudo_resistor cell of the same sizes drawn alone")
