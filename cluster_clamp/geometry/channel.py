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


# ---- clashes of the drops ----------------------------------------------------------
def drop_boxes(kit, pad, track_y):
    """The met1 that drop() adds for a pad: the strip and the via's lower pad."""
    rules = kit.RULES
    x = centre(pad)
    half = DROP_WIDTH / 2
    strip = Box(x - half, min(pad.bottom, track_y), x + half, max(pad.top, track_y))
    cut = Box(x - rules["via.1a"] / 2, track_y - rules["via.1a"] / 2, x + rules["via.1a"] / 2, track_y + rules["via.1a"] / 2)
    return [strip, cut.grown(rules["via.4a"], rules["via.5a"])]


def apart(first, second):
    """The gap between two boxes, 0 where they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def clashes(kit, pins, rows, top):
    """Sentences for every drop that would break m1.2 or via.2 against another pin's met1.

    Shapes of one net may touch, since they merge, but must not leave a gap under
    m1.2, and two vias of one net on one track must coincide or keep via.2.
    """
    row_of = {net: index for index, row in enumerate(rows) for net in row}
    added = [drop_boxes(kit, pad, top - TRACK_WIDTH / 2 - row_of[net] * TRACK_PITCH) for net, pad, _ in pins]
    space = kit.RULES["m1.2"]
    via_space = kit.RULES["via.1a"] + kit.RULES["via.2"]
    found = set()
    for index, (net, pad, _) in enumerate(pins):
        for other_index, (other, other_pad, _) in enumerate(pins):
            if other_index == index:
                continue
            same = other == net
            cuts = abs(added[index][1].center[0] - added[other_index][1].center[0])
            close = same and 0 < cuts < via_space - 1e-9
            gaps = [apart(mine, theirs) for mine in added[index] for theirs in [other_pad] + added[other_index]]
            if close or any(value < space - 1e-9 and (not same or value > 0) for value in gaps):
                found.add(f"the drop of {net} at x = {centre(pad):.3f} comes too close to {other} at x = {centre(other_pad):.3f}")
    return sorted(found)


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
    found = clashes(kit, pins, rows, top)
    if found:
        raise ValueError(f"{drawing.name}: {found[0]}")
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
