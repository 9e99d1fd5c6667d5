# ---------------------------------------------------------------------------
# primitives/matched.py: rings round a block of matched fingers
# ---------------------------------------------------------------------------
from ..geometry.contacts import met2_pin
from ..geometry.fingers import MatchedRows
from ..geometry.tap import draw_ring, guard_ring, ring_tie
from .guarded import Block, Guard, Mos, isolation, surround


def pin_at(drawing, net, pad):
    return met2_pin(drawing, net, (pad.left + pad.right) / 2, (pad.bottom + pad.top) / 2)


def finger_devices(rows, kind, finger, l, body, drains):
    """One kit device a finger, named after its device and its count so far; dummies are MDUM_k.

    One line a finger bins and simulates as Magic extracts the drawing. drains is
    {device: drain net}; a finger's drain and source follow the columns beside it.
    """
    found, counts = [], {}
    for row in rows:
        for index, gate in enumerate(row.fingers):
            left, right = row.columns[index], row.columns[index + 1]
            if gate.device is None:
                name, drain, net = "MDUM", left, left
            else:
                name, drain = gate.device, drains[gate.device]
                net = right if left == drain else left
            counts[name] = counts.get(name, 0) + 1
            found.append(Mos(f"{name}_{counts[name]}", kind, finger, l, 1, drain, gate.net, net, body))
    return found


def ringed(top, kind, finger, l, rows, heads, tracks, body, well=None):
    """The rows in a body ring, in an isolated p-well on well if named, in an outer ptap ring on VSS unless the body is VSS.

    body is (ring kind, net). Returns the guards: the rows, the well, the cell.
    """
    kit = top.kit
    rules = kit.RULES
    ring_kind, body_net = body
    matched = MatchedRows(top, kind, finger, l, rows, heads, tracks, body_net)
    inner = guard_ring(top, matched.extent, ring_kind)
    tie = ring_tie(top, inner, "bottom right")
    if matched.body is None:
        matched.finish()
        pin_at(top, body_net, tie)
    else:
        matched.finish(tie)
    guards = [Guard("rows", ring_kind, body_net, matched.extent)]

    shapes = None
    if well is not None:
        outer, nwell, dnwell = isolation(top, inner)
        pin_at(top, well, ring_tie(top, outer, "bottom left"))
        shapes = {"nwell": [nwell], "dnwell": [dnwell], "ntap": [outer.outer]}
        guards.append(Guard("well", "ntap", well, inner.outer))
    elif ring_kind == "ntap":
        nwell = top.rect("nwell", inner.outer.grown(rules["difftap.19"]))
        shapes = {"nwell": [nwell], "ntap": [inner.outer]}

    if shapes is None:
        if body_net != "VSS":
            raise ValueError(f"{top.name}: a ptap body ring on {body_net} needs an isolated well or an outer ring on VSS")
        top.rect("hvi", inner.outer.grown(kit.HVI_MARGIN))
        return guards
    outline, inside = surround(kit, [Block(top, [], shapes, [])])
    cell = draw_ring(top, inside, "ptap")
    pin_at(top, "VSS", ring_tie(top, cell, "bottom left"))
    top.rect("hvi", cell.outer.grown(kit.HVI_MARGIN))
    return guards + [Guard("cell", "ptap", "VSS", outline)]
