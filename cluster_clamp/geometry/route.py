# ---------------------------------------------------------------------------
# geometry/route.py: met2 routing channel under a row of blocks
# ---------------------------------------------------------------------------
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
