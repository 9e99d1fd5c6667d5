# ---------------------------------------------------------------------------
# blocks/paired_rows.py: pfet row over nfet row, channel between
# ---------------------------------------------------------------------------
from ..geometry.channel import draw_channel, height, pack
from ..geometry.drawing import Box, snap_up
from ..geometry.mos import draw_mos
from ..geometry.tap import TAP_WIDTH, Ring, draw_ring, guard_ring, ring_tie
from ..primitives.guarded import Block, Guard, device_pins, surround

# Clearance from a row's highest (or lowest) met1 to the channel's tracks.
CHANNEL_MARGIN = 0.5


def ringed_row(drawing, what, placed, ring_net, tie):
    """One ring round the devices placed in a row's drawing; placed is [(mos, drawn, dx)]."""
    rules = drawing.kit.RULES
    pins, extent = [], None
    for mos, drawn, dx in placed:
        pins += [(net, pad.moved(dx, 0)) for net, pad in device_pins(mos, drawn)]
        moved = drawn.extent.moved(dx, 0)
        extent = moved if extent is None else extent.union(moved)
    kind = "ntap" if placed[0][0].kind == "pfet" else "ptap"
    ring = guard_ring(drawing, extent, kind)
    pins.append((ring_net, ring_tie(drawing, ring, tie)))
    if kind == "ntap":
        nwell = drawing.rect("nwell", ring.outer.grown(rules["difftap.19"]))
        shapes = {"nwell": [nwell], "ntap": [ring.outer]}
    else:
        shapes = {"ptap": [ring.outer]}
    return Block(drawing, pins, shapes, [Guard(what, kind, ring_net, extent)])


def paired_rows(parent, columns, gap, upper_net, lower_net):
    """A pfet row and an nfet row whose devices share columns, each row in its own ring.

    columns is a list of (pfet, nfet). Each column is as wide as its wider device,
    the two start at the same left edge, and columns keep gap between them.
    Returns the blocks (pfets, nfets): an ntap ring on upper_net tied at its bottom
    right corner, a ptap ring on lower_net tied at its top right corner.
    """
    for pfet, nfet in columns:
        if (pfet.kind, nfet.kind) != ("pfet", "nfet"):
            raise ValueError(f"column {pfet.name} over {nfet.name} must be a pfet over an nfet")
    rows = [parent.child("pfets"), parent.child("nfets")]
    placed = [[], []]
    left = 0.0
    for column in columns:
        drawn = []
        for row, mos in zip(rows, column):
            cell = row.child(mos.name)
            drawn.append((row, mos, cell, draw_mos(cell, mos.kind, mos.w, mos.l, mos.fingers, 0, 0)))
        for index, (row, mos, cell, device) in enumerate(drawn):
            dx = row.snap(left - device.extent.left)
            row.place(cell, dx, 0)
            placed[index].append((mos, device, dx))
        left = round(left + max(device.extent.width for *_, device in drawn) + gap, 6)
    return (ringed_row(rows[0], "pfets", placed[0], upper_net, "bottom right"),
            ringed_row(rows[1], "nfets", placed[1], lower_net, "top right"))


def sides(upper, lower, ring_net, tie):
    """Pins of both rows and the outer ring's tie, each marked above or below the channel."""
    return ([(net, pad, "above") for net, pad in upper.placed_pins()]
            + [(net, pad, "below") for net, pad in lower.placed_pins()] + [(ring_net, tie, "below")])


def paired_cell(top, upper, lower, ring_net, ports):
    """The pfet row above a packed met2 channel, the nfet row below, a ptap ring round all, hvi over all.

    Both rows keep x = 0, so devices drawn at the same left edge share their columns.
    """
    if (upper.x, lower.x) != (0, 0):
        raise ValueError(f"{top.name}: the pfet and nfet rows must both start at x = 0")
    kit = top.kit
    rules = kit.RULES

    # outer ring tie, a pin below the channel at the ring's left side
    _, inside = surround(kit, [upper, lower])
    tie_x = Ring("ptap", inside, inside.grown(TAP_WIDTH)).centre_line.left
    half = rules["ct.1"] / 2 + rules["m1.4"]
    tie = Box(tie_x - half, 0, tie_x + half, 1)

    # channel height from the packing, which needs only the x of each pin
    rows = pack(kit, sides(upper, lower, ring_net, tie))
    bottom = max(pad.top for _, pad in lower.placed_pins()) + CHANNEL_MARGIN
    tracks_top = bottom + height(rows)
    lift = tracks_top + CHANNEL_MARGIN - min(pad.bottom for _, pad in upper.placed_pins())
    lowest_well = min(box.bottom for box in upper.placed("nwell"))
    lowest_tap = min(box.bottom for box in upper.placed("ntap"))
    highest_ptap = max(box.top for box in lower.placed("ptap"))
    lift = max(lift, highest_ptap + rules["difftap.11"] - lowest_well, highest_ptap + rules["difftap.20"] - lowest_tap)
    upper.y = snap_up(upper.y + lift, kit.GRID)
    top.place(lower.drawing, lower.x, lower.y)
    top.place(upper.drawing, upper.x, upper.y)

    outline, inside = surround(kit, [upper, lower])
    outer = draw_ring(top, inside, "ptap")
    tie = ring_tie(top, outer, "bottom left")
    tracks = draw_channel(top, sides(upper, lower, ring_net, tie), rows, tracks_top)
    top.rect("hvi", outer.outer.grown(kit.HVI_MARGIN))

    # Inner nets are labelled too, so that benches can probe them and the ring check can name them.
    missing = set(ports) - set(tracks)
    if missing:
        raise ValueError(f"{top.name}: no track carries the ports {sorted(missing)}")
    for net, track in tracks.items():
        top.label("met2", net, *track.center)
    guards = [Guard(guard.what, guard.kind, guard.net, block.moved(guard.area))
              for block in (upper, lower) for guard in block.guards]
    guards.append(Guard("cell", "ptap", ring_net, outline))
    return guards, tracks
