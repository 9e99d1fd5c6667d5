# ---------------------------------------------------------------------------
# geometry/channel.py: packed met2 channel between two device rows
# ---------------------------------------------------------------------------
from .drawing import Box, snap_down, snap_up
from .route import TRACK_PITCH, TRACK_WIDTH
from .tap import DROP_WIDTH, drop

# Every track is at least this long, so that a port label sits on a met2 landing
# that a via2 from met3 can reach.
MIN_TRACK = 1.0
OVERHANG = 0.3


def centre(pad):
    return round((pad.left + pad.right) / 2, 6)


def spans(kit, pins):
    """{net: (left, right)} of each net's track over its drops."""
    found = {}
    for net, pad, _ in pins:
        x = centre(pad)
        left, right = found.get(net, (x, x))
        found[net] = (min(left, x), max(right, x))
    grown = {}
    for net, (left, right) in found.items():
        left, right = left - OVERHANG, right + OVERHANG
        short = MIN_TRACK - (right - left)
        if short > 0:
            left, right = left - short / 2, right + short / 2
        grown[net] = (snap_down(left, kit.GRID), snap_up(right, kit.GRID))
    return grown


def above_of(kit, pins):
    """{net: nets whose tracks must lie above it}, from drops that would cross.

    A pin above the channel drops down and a pin below rises, so two drops of
    different nets closer than a drop and its spacing need the upper pin's track
    above the lower pin's track. Two such pins on the same side cannot be routed.
    """
    apart = DROP_WIDTH + kit.RULES["m1.2"]
    above = {net: set() for net, _, _ in pins}
    for index, (net, pad, side) in enumerate(pins):
        for other, other_pad, other_side in pins[index + 1:]:
            if other == net or abs(centre(pad) - centre(other_pad)) >= apart - 1e-9:
                continue
            if side == other_side:
                raise ValueError(f"drops of {net} and {other} at x = {centre(pad):.3f} and {centre(other_pad):.3f} "
                                 f"are too close on the same side")
            if side == "above":
                above[other].add(net)
            else:
                above[net].add(other)
    return above


def pack(kit, pins):
    """Rows of nets from the top of the channel down, each row left to right.

    Nets go in by their left edge into the highest row whose nets above them
    are all in higher rows, so that no two drops cross.
    """
    for net, _, side in pins:
        if side not in ("above", "below"):
            raise ValueError(f"pin of {net} is {side!r}, not above or below the channel")
    extents = spans(kit, pins)
    above = above_of(kit, pins)
    space = round(TRACK_PITCH - TRACK_WIDTH, 6)
    waiting = sorted(extents, key=lambda net: (extents[net][0], net))
    rows, done = [], set()
    while waiting:
        row, edge = [], None
        for net in waiting:
            ready = above[net] <= done
            clear = edge is None or extents[net][0] >= edge + space - 1e-9
            if ready and clear:
                row.append(net)
                edge = extents[net][1]
        if not row:
            raise ValueError(f"the nets {', '.join(waiting)} must each lie above another: no order of tracks routes them")
        done |= set(row)
        rows.append(row)
        waiting = [net for net in waiting if net not in done]
    return rows


def height(rows):
    return round(len(rows) * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH), 6)


def draw_channel(drawing, pins, rows, top):
    """Tracks in the packed rows from y = top down, each pad dropped to its net's track.

    pins is a list of (net, met1 pad, "above" or "below") and rows is pack() of
    pins at the same x. Returns {net: track box}.
    """
    kit = drawing.kit
    if rows != pack(kit, pins):
        raise ValueError("pins moved along the channel after it was packed")
    extents = spans(kit, pins)
    tracks = {}
    for index, row in enumerate(rows):
        y = top - TRACK_WIDTH / 2 - index * TRACK_PITCH
        for net in row:
            left, right = extents[net]
            tracks[net] = drawing.rect("met2", Box(left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
    for net, pad, _ in pins:
        track = tracks[net]
        drop(drawing, pad, (track.bottom + track.top) / 2)
    return tracks
