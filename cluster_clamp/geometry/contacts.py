# ---------------------------------------------------------------------------
# geometry/contacts.py: contact and via arrays
# ---------------------------------------------------------------------------
import math

from .drawing import Box, snap_down


def fit(length, size, space, grid):
    """How many cuts of one size fit a length, and the margin on the grid that centres them."""
    count = max(1, math.floor(round((length - size) / (size + space), 6)) + 1)
    used = count * size + (count - 1) * space
    return count, snap_down((length - used) / 2, grid)


def cut_array(drawing, layer, box, size, space):
    """Cuts centred in a box, as many as fit; at least one."""
    grid = drawing.kit.GRID
    nx, mx = fit(box.width, size, space, grid)
    ny, my = fit(box.height, size, space, grid)
    cuts = []
    for i in range(nx):
        for j in range(ny):
            left = box.left + mx + i * (size + space)
            bottom = box.bottom + my + j * (size + space)
            cuts.append(drawing.rect(layer, Box(left, bottom, left + size, bottom + size)))
    return cuts


def mcon_column(drawing, box):
    """li1 to met1 along a vertical li1 strip; returns the met1 strip."""
    rules = drawing.kit.RULES
    size, space = rules["ct.1"], rules["ct.2"]
    cuts = cut_array(drawing, "mcon", box, size, space)
    low, high = min(cut.bottom for cut in cuts), max(cut.top for cut in cuts)
    left, right = min(cut.left for cut in cuts), max(cut.right for cut in cuts)
    return drawing.rect("met1", Box(left - rules["m1.4"], low - rules["m1.5"], right + rules["m1.4"], high + rules["m1.5"]))


def mcon_pad(drawing, x, y, horizontal=False):
    """One mcon at (x, y) with its li1 and met1 pads; returns the met1 pad."""
    rules = drawing.kit.RULES
    half = rules["ct.1"] / 2
    cut = drawing.rect("mcon", Box(x - half, y - half, x + half, y + half))
    drawing.rect("li1", cut.grown(rules["li.5"], 0) if horizontal else cut.grown(0, rules["li.5"]))
    along, across = rules["m1.5"], rules["m1.4"]
    return drawing.rect("met1", cut.grown(along, across) if horizontal else cut.grown(across, along))


def via_pad(drawing, x, y):
    """One via from met1 to met2 at (x, y); returns (met1 pad, met2 pad)."""
    rules = drawing.kit.RULES
    half = rules["via.1a"] / 2
    cut = drawing.rect("via", Box(x - half, y - half, x + half, y + half))
    lower = drawing.rect("met1", cut.grown(rules["via.4a"], rules["via.5a"]))
    upper = drawing.rect("met2", cut.grown(rules["m2.5"], rules["m2.4"]))
    return lower, upper


# ---- met2 pins -----------------------------------------------------------------
# Side of the square met2 pad that carries each port up to the block above.
PIN_SIDE = 0.6


def met2_pin(drawing, net, x, y):
    """A labelled met2 pad on one via from the met1 at (x, y); returns the pad."""
    x, y = drawing.snap(x), drawing.snap(y)
    via_pad(drawing, x, y)
    half = PIN_SIDE / 2
    pad = drawing.rect("met2", Box(x - half, y - half, x + half, y + half))
    drawing.label("met2", net, x, y)
    return pad
