# ---------------------------------------------------------------------------
# checks/ring.py: closed guard rings on their named nets
# ---------------------------------------------------------------------------
import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from ..kits import UnknownKit, load

IMPLANTS = {"ptap": "psdm", "ntap": "nsdm"}
KEYS = ("what", "kind", "net", "area")


class CheckError(ValueError):
    pass


# ---- inputs -----------------------------------------------------------------

def guard_from(index, entry):
    if not isinstance(entry, dict) or any(key not in entry for key in KEYS):
        raise CheckError(f"guard {index + 1} needs the keys {', '.join(KEYS)}")
    what, kind, net, area = (entry[key] for key in KEYS)
    if not isinstance(what, str) or not isinstance(net, str) or not net:
        raise CheckError(f"guard {index + 1}: what and net must be names")
    if kind not in IMPLANTS:
        raise CheckError(f"guard {what}: kind must be ptap or ntap, not {kind!r}")
    numbers = isinstance(area, list) and len(area) == 4 and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in area)
    if not numbers or area[0] >= area[2] or area[1] >= area[3]:
        raise CheckError(f"guard {what}: area must be [left, bottom, right, top] in um, not {area!r}")
    return {"what": what, "kind": kind, "net": net, "area": [float(value) for value in area]}


def read_guards(path, kit_name):
    """The cell name and the guards of a guards JSON."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise CheckError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("cell"), str) or not isinstance(data.get("guards"), list):
        raise CheckError(f"{path} needs a cell name and a list of guards")
    if data.get("kit") != kit_name:
        raise CheckError(f"{path} is for the kit {data.get('kit')!r}, not {kit_name}")
    try:
        return data["cell"], [guard_from(index, entry) for index, entry in enumerate(data["guards"])]
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None


def read_layout(path, cell_name=None):
    if not Path(path).is_file():
        raise CheckError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown format"
        raise CheckError(f"{path} is not a readable GDS: {reason}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name the one to check")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {cell_name}")
    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


# ---- geometry ---------------------------------------------------------------

def to_box(kit, area):
    left, bottom, right, top = (round(value / kit.DBU) for value in area)
    return db.Box(left, bottom, right, top)


def holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def encloses(outer, inner):
    return (db.Region(inner) - db.Region(outer)).is_empty()


def innermost(region, box):
    """The merged polygon with the smallest hole that wholly holds the box, and that hole."""
    found = []
    for polygon in region.each():
        for hole in holes(polygon):
            if encloses(hole, box):
                found.append((hole.area(), polygon, hole))
    if not found:
        return None, None
    _, polygon, hole = min(found, key=lambda item: item[0])
    return polygon, hole


def inside_point(polygon):
    """A point inside a polygon: the vertex mean of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


# ---- connectivity -----------------------------------------------------------

def extract(kit, layout, cell, stack=None):
    """Nets through a stack of layers, the kit's ring stack from the tap up unless named, named by the labels on its conductors."""
    stack = stack or kit.RING_STACK
    network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: network.make_layer(layout.layer(*kit.LAYERS[name]), name) for name in stack}
    for name in stack:
        network.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        network.connect(layers[lower], layers[upper])
    texts = {}
    for name in stack:
        if name in kit.LABELS:
            label = kit.LABELS[name]
            texts[name] = network.make_text_layer(layout.layer(*kit.LAYERS[label]), label)
            network.connect(layers[name], texts[name])
    network.extract_netlist()
    return network, layers, texts


def labels_of(network, texts, net):
    found = set()
    for layer in texts.values():
        shapes = db.Shapes()
        network.shapes_of_net(net, layer, True, shapes)
        found |= {shape.text_string for shape in shapes.each() if shape.is_text()}
    return sorted(found)


# ---- the check --------------------------------------------------------------

def check_guard(kit, guard, guards, regions, network):
    what, kind = guard["what"], guard["kind"]
    box = to_box(kit, guard["area"])

    # closed tap ring of its own
    ring, hole = innermost(regions["tap"], box)
    if ring is None:
        left, bottom, right, top = guard["area"]
        return f"no closed ring of tap round ({left:g}, {bottom:g}) to ({right:g}, {top:g}) um"
    for other in guards:
        other_box = to_box(kit, other["area"])
        if other is not guard and encloses(hole, other_box) and not encloses(box, other_box):
            return f"the ring round {what} also encloses {other['what']}: no ring of its own"

    # implant
    tap = db.Region(ring)
    covered = [name for name, implant in IMPLANTS.items() if (tap - regions[implant]).is_empty()]
    if not covered:
        return f"the ring round {what} is not wholly covered by {IMPLANTS[kind]}"
    if kind not in covered:
        return f"the ring round {what} is {covered[0]}, not {kind}"
    crossed = [implant for name, implant in IMPLANTS.items() if name != kind and not (tap & regions[implant]).is_empty()]
    if crossed:
        return f"part of the ring round {what} lies under {crossed[0]} too"

    # conductor on the tap, and contacts all round
    conductor, _ = innermost(regions["conductor"], box)
    if conductor is None or not (db.Region(conductor) - tap).is_empty():
        return f"no closed {kit.RING_CONDUCTOR} ring on the tap round {what}"
    contacts = regions["contact"].inside(db.Region(conductor))
    if contacts.is_empty():
        return "the ring has no contacts"
    if not (tap - contacts.sized(round(kit.RING_CONTACT_GAP / kit.DBU))).is_empty():
        return f"a stretch of ring has no contact within {kit.RING_CONTACT_GAP:g} um"

    # net
    network, layers, texts = network
    net = network.probe_net(layers[kit.RING_CONDUCTOR], inside_point(conductor))
    labels = labels_of(network, texts, net) if net is not None else []
    if not labels:
        return f"the ring round {what} is on an unnamed net"
    names = {label.lower() for label in labels}
    if guard["net"].lower() not in names:
        return f"the ring round {what} is on net {', '.join(labels)}, not {guard['net']}"
    if len(names) > 1:
        return f"the ring round {what} joins the nets {', '.join(labels)}"
    return None


def check(kit, gds_path, guards, cell_name=None):
    """[(what, ok, message)] for each guard; the cell defaults to the only top cell."""
    kit = load(kit) if isinstance(kit, str) else kit
    guards = [guard_from(index, entry) for index, entry in enumerate(guards)]
    layout, cell = read_layout(gds_path, cell_name)

    def merged(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()

    regions = {"tap": merged("tap"), "contact": merged(kit.RING_CONTACT), "conductor": merged(kit.RING_CONDUCTOR),
               "psdm": merged("psdm"), "nsdm": merged("nsdm")}
    network = extract(kit, layout, cell)
    results = []
    for guard in guards:
        problem = check_guard(kit, guard, guards, regions, network)
        if problem is None:
            results.append((guard["what"], True, f"{guard['kind']} ring on {guard['net']}"))
        else:
            results.append((guard["what"], False, problem))
    return results


def has_diffusion(kit, gds_path, cell_name=None):
    """Whether the cell draws any device diffusion."""
    layout, cell = read_layout(gds_path, cell_name)
    return not cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])).at_end()


# ---- command line -----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.checks.ring",
                                     description="Check that every guarded area has a closed ring on its net.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("gds")
    parser.add_argument("guards")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        cell_name, guards = read_guards(args.guards, kit.NAME)
        results = check(kit, args.gds, guards, cell_name)
    except (UnknownKit, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for what, ok, message in results:
        print(f"{'pass' if ok else 'FAIL'} {what}: {message}")
    passed = sum(ok for _, ok, _ in results)
    if not results:
        # A cell with no device diffusion (capacitors, poly resistors) needs no ring;
        # one with diffusion and no guarded area has lost its guards.
        try:
            devices = has_diffusion(kit, args.gds, cell_name)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        if devices:
            print(f"FAIL {cell_name}: the cell holds device diffusion, but the description marks no area as guarded")
            return 1
        print(f"ring check: {cell_name} holds no device diffusion and no guarded area, so nothing was judged")
        return 0
    print(f"ring check: {passed} of {len(results)} guarded areas enclosed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
