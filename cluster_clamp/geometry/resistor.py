# ---------------------------------------------------------------------------
# geometry/resistor.py: precision poly resistor pieces and substrate tie
# ---------------------------------------------------------------------------
import dataclasses
import math

from .contacts import cut_array, mcon_column
from .drawing import Box, snap_down, snap_up
from .tap import TAP_WIDTH


@dataclasses.dataclass
class Piece:
    """One straight resistor: its poly, its body marker and the li1 over each head."""

    poly: Box
    body: Box
    bottom: Box
    top: Box


@dataclasses.dataclass
class Row:
    pieces: list
    pins: dict              # {net: met1 to carry its pin}
    outline: Box


@dataclasses.dataclass
class Resistor:
    pieces: list
    ends: tuple             # li1 heads of A and B
    tie: Box                # met1 strip on the substrate tap
    outline: Box


def head_length(rules):
    """Poly beyond the body marker at each end: the slot and its enclosure."""
    return round(rules["licon.1c"] + rules["licon.8a"], 6)


def slots(kit, width):
    """How many slotted licons cross a head of this width, and the margin that centres them."""
    rules = kit.RULES
    size, space = rules["licon.1b"], rules["licon.2c"]
    inside = width - 2 * rules["licon.8a"]
    count = max(1, math.floor(round((inside + space) / (size + space), 6)))
    used = count * size + (count - 1) * space
    return count, snap_down((width - used) / 2, kit.GRID)


def pitch(kit, width):
    """Centre spacing of neighbouring pieces; their slots also keep licon.2c."""
    rules = kit.RULES
    _, margin = slots(kit, width)
    gap = max(rules["poly.2"], rules["licon.2c"] - 2 * margin)
    return round(width + snap_up(gap, kit.GRID), 6)


# ---- one piece -----------------------------------------------------------------
def draw_piece(drawing, x, width, length):
    """A straight resistor from y = 0 to y = length with a contact head beyond each end."""
    rules = drawing.kit.RULES
    head = head_length(rules)
    poly = drawing.rect("poly", Box(x, -head, x + width, length + head))
    body = drawing.rect("poly.res", Box(x, 0, x + width, length))

    # The marker ends at the inner edge of each slot, as Magic writes it. Magic then
    # extracts l as the marker length, which is the L of the netlist.
    count, margin = slots(drawing.kit, width)
    size, space = rules["licon.1b"], rules["licon.2c"]
    for k in range(count):
        left = x + margin + k * (size + space)
        drawing.rect("licon", Box(left, -rules["licon.1c"], left + size, 0))
        drawing.rect("licon", Box(left, length, left + size, length + rules["licon.1c"]))

    enclosure = drawing.kit.RULES["li.5"]
    bottom = drawing.rect("li1", Box(x, -head, x + width, enclosure))
    top = drawing.rect("li1", Box(x, length - enclosure, x + width, length + head))
    return Piece(poly, body, bottom, top)


# ---- substrate tie -------------------------------------------------------------
def draw_tie(drawing, right, bottom, top):
    """A vertical ptap strip ending at x = right, contacted in li1 and met1; returns (tap, met1)."""
    rules = drawing.kit.RULES
    tap = drawing.rect("tap", Box(right - TAP_WIDTH, bottom, right, top))
    across = (TAP_WIDTH - rules["licon.1"]) / 2
    row = tap.grown(-across, -rules["licon.7"])
    cuts = cut_array(drawing, "licon", row, rules["licon.1"], rules["licon.2"])
    low, high = min(cut.bottom for cut in cuts), max(cut.top for cut in cuts)
    strip = drawing.rect("li1", Box(tap.left, low - rules["li.5"], tap.right, high + rules["li.5"]))
    return tap, mcon_column(drawing, strip)


# ---- whole resistor ------------------------------------------------------------
def draw_resistor(drawing, kind, width, length, count):
    """Straight pieces side by side, joined head to head in li1, with a ptap tie on the left."""
    kit = drawing.kit
    rules = kit.RULES
    step = pitch(kit, width)
    pieces = [draw_piece(drawing, k * step, width, length) for k in range(count)]

    # links alternate between the top and the bottom heads
    for k in range(count - 1):
        first, second = pieces[k], pieces[k + 1]
        near = (first.top, second.top) if k % 2 == 0 else (first.bottom, second.bottom)
        drawing.rect("li1", near[0].union(near[1]))
    last = pieces[-1]
    ends = (pieces[0].bottom, last.bottom if count % 2 == 0 else last.top)

    # implants over every piece
    poly = pieces[0].poly.union(last.poly)
    implant = draw_implants(drawing, kind, poly)

    # One psdm covers the tie too, because the gap between two would be under nsd.2.
    tap, tie = draw_tie(drawing, poly.left - rules["poly.9"], poly.bottom, poly.top)
    psdm = poly.grown(rules["rpm.4"]).union(tap.grown(rules["nsd.5a"]))
    drawing.rect("psdm", psdm)
    return Resistor(pieces, ends, tie, psdm.union(implant))


def draw_implants(drawing, kind, poly):
    """npc and the resistor implant over the pieces' poly; returns the implant."""
    kit = drawing.kit
    rules = kit.RULES
    drawing.rect("npc", poly.grown(rules["rpm.5"]))
    implant = poly.grown(rules["rpm.3"])
    short = rules["rpm.1a"] - implant.width
    if short > 0:
        implant = implant.grown(snap_up(short / 2, kit.GRID), 0)
    return drawing.rect(kit.RESISTORS[kind][-1], implant)


# ---- row of pieces on named nets -------------------------------------------------
# Gap from the poly ends to a met1 channel beyond them, and the channel's width.
CHANNEL_GAP = 0.14
CHANNEL_WIDTH = 0.40


def head_groups(nets, side):
    """[(net, [positions])]: runs of neighbouring heads on one net along one side (0 bottom, 1 top)."""
    groups = []
    for position, pair in enumerate(nets):
        net = pair[side]
        if groups and groups[-1][0] == net and groups[-1][1][-1] == position - 1:
            groups[-1][1].append(position)
        else:
            groups.append((net, [position]))
    return groups


def row_routes(nets, tie_net):
    """(links, bridges, rail side) of a row whose pieces carry the (bottom, top) nets.

    links are (side, positions) joined in li1, bridges are (side, net, [positions]) with one
    position of each run to join in met1 beyond the heads, and the tie rail takes the free side.
    Raises ValueError on nets that the row cannot join.
    """
    if len(nets) < 3 or nets[0] != (tie_net, tie_net) or nets[-1] != (tie_net, tie_net):
        raise ValueError(f"a row needs a piece on {tie_net} at each end and one or more between")
    inner = [net for pair in nets[1:-1] for net in pair]
    if tie_net in inner:
        raise ValueError(f"only the end pieces of a row may sit on {tie_net}")
    for position, (bottom, top) in enumerate(nets):
        if bottom == top and bottom != tie_net:
            raise ValueError(f"piece {position} of the row is shorted: both heads on {bottom}")

    links, bridges = [], []
    sides = {}
    for side in (0, 1):
        runs = {}
        for net, positions in head_groups(nets, side):
            if net == tie_net:
                continue
            sides.setdefault(net, set()).add(side)
            runs.setdefault(net, []).append(positions[0])
            if len(positions) > 1:
                links.append((side, positions))
        split = [(side, net, starts) for net, starts in runs.items() if len(starts) > 1]
        if len(split) > 1:
            raise ValueError(f"the nets {', '.join(net for _, net, _ in split)} all need a bridge on one side of the row")
        bridges += split
    both = sorted(net for net, found in sides.items() if len(found) > 1)
    if both:
        raise ValueError(f"the nets {', '.join(both)} reach heads on both sides of the row")
    free = [side for side in (0, 1) if side not in {bridge[0] for bridge in bridges}]
    if not free:
        raise ValueError(f"bridges on both sides of the row leave no side for the {tie_net} rail")
    return links, bridges, free[-1]


def draw_row(drawing, kind, width, length, nets, tie_net, ports):
    """Pieces side by side whose bottom and top heads carry the given nets, a ptap tie at each end.

    Neighbouring heads on one net are joined in li1. A net split along one side is bridged in
    met1 beyond the heads, and the two ties are joined by a met1 rail beyond the other side.
    The end pieces are dummies, each head joined in li1 to the tie beside it.
    """
    kit = drawing.kit
    rules = kit.RULES
    links, bridges, rail_side = row_routes(nets, tie_net)
    step = pitch(kit, width)
    pieces = [draw_piece(drawing, k * step, width, length) for k in range(len(nets))]

    def head(position, side):
        return pieces[position].top if side else pieces[position].bottom

    columns = {}

    def column(position, side):
        if (position, side) not in columns:
            columns[(position, side)] = mcon_column(drawing, head(position, side))
        return columns[(position, side)]

    for side, positions in links:
        drawing.rect("li1", head(positions[0], side).union(head(positions[-1], side)))

    # implants and a tie at each end
    poly = pieces[0].poly.union(pieces[-1].poly)
    implant = draw_implants(drawing, kind, poly)
    left_tap, left_tie = draw_tie(drawing, poly.left - rules["poly.9"], poly.bottom, poly.top)
    right_tap, right_tie = draw_tie(drawing, poly.right + rules["poly.9"] + TAP_WIDTH, poly.bottom, poly.top)
    psdm = poly.grown(rules["rpm.4"]).union(left_tap.grown(rules["nsd.5a"])).union(right_tap.grown(rules["nsd.5a"]))
    drawing.rect("psdm", psdm)

    # dummies to their ties
    for side in (0, 1):
        first, last = head(0, side), head(len(nets) - 1, side)
        drawing.rect("li1", Box(left_tap.left, first.bottom, first.right, first.top))
        drawing.rect("li1", Box(last.left, last.bottom, right_tap.right, last.top))

    # met1 channels beyond the heads
    channels = {
        0: (round(poly.bottom - CHANNEL_GAP - CHANNEL_WIDTH, 6), round(poly.bottom - CHANNEL_GAP, 6)),
        1: (round(poly.top + CHANNEL_GAP, 6), round(poly.top + CHANNEL_GAP + CHANNEL_WIDTH, 6)),
    }
    used = [psdm, implant]
    for side, net, starts in bridges:
        low, high = channels[side]
        straps = [column(position, side) for position in starts]
        for strap in straps:
            used.append(drawing.rect("met1", Box(strap.left, min(low, strap.bottom), strap.right, max(high, strap.top))))
        used.append(drawing.rect("met1", Box(straps[0].left, low, straps[-1].right, high)))
    low, high = channels[rail_side]
    for tie in (left_tie, right_tie):
        used.append(drawing.rect("met1", Box(tie.left, min(low, tie.bottom), tie.right, max(high, tie.top))))
    used.append(drawing.rect("met1", Box(left_tie.left, low, right_tie.right, high)))

    # met1 for each port
    pins = {}
    for net in ports:
        if net == tie_net:
            pins[net] = left_tie
            continue
        found = [(position, side) for position, pair in enumerate(nets) for side in (0, 1) if pair[side] == net]
        if not found:
            raise ValueError(f"no piece of the row reaches the port {net}")
        pins[net] = column(*found[0])
    outline = used[0]
    for box in used[1:]:
        outline = outline.union(box)
    return Row(pieces, pins, outline)
