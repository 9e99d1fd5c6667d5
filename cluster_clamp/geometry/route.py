# ---------------------------------------------------------------------------
# geometry/route.py: met2 routing channel under a row of blocks
# ---------------------------------------------------------------------------
import dataclasses

from .drawing import Box
from .tap import DROP_WIDTH, drop

TRACK_WIDTH = 0.32
TRACK_PITCH = 0.52


def channel(drawing, pins, order, top):
    """One met2 track a net below the row, tracks from top down in the given order.

    pins is a list of (net, met1 pad); each pad is dropped to its net's track.
    Returns {net: track box}.
    """
    nets = {net for net, _ in pins}
    missing = nets - set(order)
    if missing:
        raise ValueError(f"no track for the nets {sorted(missing)}")
    # Drops of two nets keep the met1 spacing between them.
    apart = DROP_WIDTH + drawing.kit.RULES["m1.2"]
    xs = [(pad.left + pad.right) / 2 for _, pad in pins]
    for first, x in enumerate(xs):
        for second in range(first + 1, len(xs)):
            if abs(x - xs[second]) < apart - 1e-9 and pins[first][0] != pins[second][0]:
                raise ValueError(f"drops of {pins[first][0]} and {pins[second][0]} at x = {x:.3f} and {xs[second]:.3f} are too close")
    tracks = {}
    for index, net in enumerate(net for net in order if net in nets):
        y = top - TRACK_WIDTH / 2 - index * TRACK_PITCH
        here = [x for (name, _), x in zip(pins, xs) if name == net]
        tracks[net] = drawing.rect("met2", Box(min(here) - 0.3, y - TRACK_WIDTH / 2, max(here) + 0.3, y + TRACK_WIDTH / 2))
    for net, pad in pins:
        track = tracks[net]
        drop(drawing, pad, (track.bottom + track.top) / 2)
    return tracks


# ---- packed channel --------------------------------------------------------------
@dataclasses.dataclass
class Track:
    net: str
    row: int
    left: float
    right: float


def drop_boxes(kit, pad, track_y):
    """The met1 that drop() adds for a pad: the strip and the via's lower pad."""
    rules = kit.RULES
    x = (pad.left + pad.right) / 2
    half = DROP_WIDTH / 2
    strip = Box(x - half, min(pad.bottom, track_y), x + half, max(pad.top, track_y))
    cut = Box(x - rules["via.1a"] / 2, track_y - rules["via.1a"] / 2, x + rules["via.1a"] / 2, track_y + rules["via.1a"] / 2)
    return [strip, cut.grown(rules["via.4a"], rules["via.5a"])]


def apart(first, second):
    """The gap between two boxes, 0 where they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def plan_channel(kit, pins, top, first=(), last=()):
    """Tracks for a channel whose pads lie above and below it, and the met1 clashes of its drops.

    Nets in first take the top rows and nets in last the bottom rows, in order; the
    others share rows, each row holding tracks that do not overlap along x.
    Returns ({net: Track}, rows, [clash sentences]).
    """
    spans = {}
    for net, pad in pins:
        x = (pad.left + pad.right) / 2
        left, right = spans.get(net, (x, x))
        spans[net] = (min(left, x), max(right, x))
    unknown = (set(first) | set(last)) - set(spans)
    if unknown:
        raise ValueError(f"no pin of the nets {sorted(unknown)}")
    tracks = {}
    for row, net in enumerate(first):
        tracks[net] = Track(net, row, spans[net][0] - 0.3, spans[net][1] + 0.3)
    ends = []
    gap = kit.RULES["m2.2"] + 0.16
    for net in sorted(set(spans) - set(first) - set(last), key=lambda name: (spans[name][0], name)):
        left, right = spans[net][0] - 0.3, spans[net][1] + 0.3
        for index, end in enumerate(ends):
            if end + gap <= left:
                ends[index] = right
                break
        else:
            index = len(ends)
            ends.append(right)
        tracks[net] = Track(net, len(first) + index, left, right)
    for offset, net in enumerate(last):
        tracks[net] = Track(net, len(first) + len(ends) + offset, spans[net][0] - 0.3, spans[net][1] + 0.3)
    rows = len(first) + len(ends) + len(last)

    def track_y(net):
        return top - TRACK_WIDTH / 2 - tracks[net].row * TRACK_PITCH

    added = [(net, drop_boxes(kit, pad, track_y(net))) for net, pad in pins]
    clashes = []
    space = kit.RULES["m1.2"]
    via_space = kit.RULES["via.1a"] + kit.RULES["via.2"]
    # Shapes of one net may touch, since they merge, but must not leave a gap under m1.2.
    for index, (net, boxes) in enumerate(added):
        for other_index, (other, pad) in enumerate(pins):
            if other_index == index:
                continue
            others = [pad] + added[other_index][1]
            gaps = [apart(mine, theirs) for mine in boxes for theirs in others]
            cuts = abs(boxes[1].center[0] - added[other_index][1][1].center[0])
            close = other == net and tracks[net].row == tracks[other].row and 0 < cuts < via_space - 1e-9
            if close or any(value < space - 1e-9 and (other != net or value > 0) for value in gaps):
                clashes.append(f"the drop of {net} at x = {(pins[index][1].left + pins[index][1].right) / 2:.3f} "
                               f"comes within {space} um of {other}")
    return tracks, rows, sorted(set(clashes))


def draw_channel(drawing, pins, top, tracks):
    """The met2 tracks of a plan and a drop from every pad; returns {net: track box}."""
    drawn = {}
    for net, track in tracks.items():
        y = top - TRACK_WIDTH / 2 - track.row * TRACK_PITCH
        drawn[net] = drawing.rect("met2", Box(track.left, y - TRACK_WIDTH / 2, track.right, y + TRACK_WIDTH / 2))
    for net, pad in pins:
        box = drawn[net]
        drop(drawing, pad, (box.bottom + box.top) / 2)
    return drawn
