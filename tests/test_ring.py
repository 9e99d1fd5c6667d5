# ---------------------------------------------------------------------------
# tests/test_ring.py: the guard ring check on built and damaged cells
# ---------------------------------------------------------------------------
import json
import random
from pathlib import Path

import klayout.db as db
import pytest

from cluster_clamp.build import build
from cluster_clamp.checks.ring import check, main
from cluster_clamp.geometry import Box, Drawing
from cluster_clamp.geometry.drawing import snap
from cluster_clamp.geometry.tap import TAP_WIDTH, draw_ring, sides
from cluster_clamp.kits import load

DESCRIPTION = Path(__file__).resolve().parent.parent / "designs" / "clamp.toml"
KIT = load("sky130")
PITCH = KIT.RULES["licon.1"] + KIT.RULES["licon.2"]


# ---- helpers ----------------------------------------------------------------

def built(tmp_path, cell):
    out = tmp_path / "build"
    build(DESCRIPTION, "sky130", out, [cell])
    return out / "gds" / f"{cell}.gds", out / "guards" / f"{cell}.json"


def guards_of(json_path):
    return json.loads(json_path.read_text())["guards"]


def area_of(guards, what):
    return next(guard["area"] for guard in guards if guard["what"] == what)


def results(gds, guards):
    return {what: (ok, message) for what, ok, message in check(KIT, gds, guards)}


def open_layout(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def ring_round(gds, area):
    """Outer and inner box of the innermost tap ring round an area, in um."""
    layout, cell = open_layout(gds)
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*KIT.LAYERS["tap"]))).merged()
    wanted = db.DBox(*area)
    found = []
    for polygon in tap.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index))).bbox().to_dtype(layout.dbu)
            if (hole & wanted) == wanted:
                found.append((hole.area(), polygon.bbox().to_dtype(layout.dbu), hole))
    _, outer, inner = min(found, key=lambda item: item[0])
    as_box = lambda box: Box(round(box.left, 6), round(box.bottom, 6), round(box.right, 6), round(box.top, 6))
    return as_box(outer), as_box(inner)


def cut(gds, boxes, layers, out):
    """A copy of a GDS with boxes (um) taken out of some layers."""
    layout, cell = open_layout(gds)
    removed = db.Region()
    for box in boxes:
        removed.insert(db.DBox(box.left, box.bottom, box.right, box.top).to_itype(layout.dbu))
    for name in layers:
        index = layout.layer(*KIT.LAYERS[name])
        kept = db.Region(cell.begin_shapes_rec(index)) - removed
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    layout.write(str(out))
    return out


def paint(gds, shapes, out):
    """A copy of a GDS with (layer, box in um) shapes added."""
    layout, cell = open_layout(gds)
    for name, box in shapes:
        cell.shapes(layout.layer(*KIT.LAYERS[name])).insert(db.DBox(box.left, box.bottom, box.right, box.top))
    layout.write(str(out))
    return out


def unlabel(gds, text, out):
    """A copy of a GDS without the labels of one net."""
    layout, cell = open_layout(gds)
    for name in ("li1.label", "met1.label", "met2.label"):
        shapes = cell.shapes(layout.layer(*KIT.LAYERS[name]))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == text]:
            shapes.erase(shape)
    layout.write(str(out))
    return out


def label_ring(drawing, ring, text):
    """A li1 label on the left side of a ring's conductor."""
    drawing.label(KIT.RING_CONDUCTOR, text, ring.inner.left - TAP_WIDTH / 2, (ring.inner.bottom + ring.inner.top) / 2)


def write_guards(path, guards, cell="pseudo_resistor", kit="sky130"):
    path.write_text(json.dumps({"cell": cell, "kit": kit, "guards": guards}))
    return path


# ---- built cells ------------------------------------------------------------

def test_rings_reach_their_names_through_met3(tmp_path, monkeypatch):
    """The chain's end wells reach CHA and IN only through met3 risers of the feedback network."""
    gds, json_path = built(tmp_path, "feedback_chain")
    guards = guards_of(json_path)
    found = results(gds, guards)
    assert found["CH well_A"] == (True, "ntap ring on CHA") and found["CH well_B"] == (True, "ntap ring on IN")
    assert all(ok for ok, _ in found.values())
    # via3 lands on the MIM top plates, so a stack that also followed it would join IN to the bottom plates
    monkeypatch.setattr(KIT, "RING_STACK", KIT.RING_STACK + ("via3", "met4"))
    assert "joins the nets" in results(gds, guards)["CH well_B"][1]
    monkeypatch.setattr(KIT, "RING_STACK", tuple(name for name in KIT.RING_STACK if name not in ("via2", "met3", "via3", "met4")))
    assert "unnamed net" in results(gds, guards)["CH well_A"][1]


@pytest.mark.parametrize("cell", ["guard_ring", "pseudo_resistor", "diff_pair", "current_mirror_load", "current_mirror_bias"])
def test_built_cells_pass(tmp_path, cell):
    gds, guards = built(tmp_path, cell)
    found = check(KIT, gds, guards_of(guards), cell)
    assert [what for what, _, _ in found] == [guard["what"] for guard in guards_of(guards)]
    assert all(ok for _, ok, _ in found), found


def test_command_line_on_built_cell(tmp_path, capsys):
    gds, guards = built(tmp_path, "pseudo_resistor")
    capsys.readouterr()
    assert main(["--kit", "sky130", str(gds), str(guards)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "pass PA: ntap ring on A"
    assert "pass MBI well: ntap ring on VDD" in lines
    assert lines[-1] == "ring check: 6 of 6 guarded areas enclosed"


# ---- broken rings -----------------------------------------------------------

def cut_side(tmp_path, cell, what, side):
    """A built cell with a contact pitch cut out of the middle of one side of the ring round a guard."""
    gds, guards = built(tmp_path, cell)
    outer, inner = ring_round(gds, area_of(guards_of(guards), what))
    middle = (inner.bottom + inner.top) / 2
    if side == "right":
        gap = Box(inner.right - 0.05, middle - PITCH / 2, outer.right + 0.05, middle + PITCH / 2)
    else:
        gap = Box(outer.left - 0.05, middle - PITCH / 2, inner.left + 0.05, middle + PITCH / 2)
    return cut(gds, [gap], ["tap", "licon", KIT.RING_CONDUCTOR], tmp_path / "cut.gds"), guards


def test_cut_ring_is_not_closed(tmp_path):
    broken, guards = cut_side(tmp_path, "guard_ring", "cell", "right")
    found = results(broken, guards_of(guards))
    assert found["M1"][0]
    assert not found["cell"][0]
    assert found["cell"][1].startswith("no closed ring of tap round")


def test_cut_conductor(tmp_path):
    gds, guards = built(tmp_path, "guard_ring")
    outer, inner = ring_round(gds, area_of(guards_of(guards), "M1"))
    middle = (inner.bottom + inner.top) / 2
    gap = Box(inner.right - 0.1, middle - PITCH / 2, outer.right + 0.05, middle + PITCH / 2)
    broken = cut(gds, [gap], [KIT.RING_CONDUCTOR], tmp_path / "cut.gds")

    assert results(broken, guards_of(guards))["M1"] == (False, "no closed li1 ring on the tap round M1")


def test_removed_ring_is_caught(tmp_path):
    gds, guards = built(tmp_path, "pseudo_resistor")
    outer, inner = ring_round(gds, area_of(guards_of(guards), "MCS"))
    removed = cut(gds, sides(inner, outer), ["tap", "licon", KIT.RING_CONDUCTOR], tmp_path / "removed.gds")

    found = results(removed, guards_of(guards))
    assert found["MCS"] == (False, "the ring round MCS also encloses PA: no ring of its own")
    assert found["cell"] == (True, "ptap ring on VSS")
    assert all(found[what][0] for what in ("PA", "PB", "MBI", "MBI well"))


def test_cut_pair_well_ring(tmp_path):
    """The isolated p-well of the pair loses a stretch of its ntap ring on VDD."""
    broken, guards = cut_side(tmp_path, "diff_pair", "well", "left")
    found = results(broken, guards_of(guards))
    assert found["rows"] == (True, "ptap ring on CS")
    assert found["well"][0] is False and found["well"][1].startswith("the ring round well also encloses")
    assert found["cell"] == (True, "ptap ring on VSS")


def test_wrong_kind(tmp_path):
    gds, guards = built(tmp_path, "pseudo_resistor")
    entries = guards_of(guards)
    next(guard for guard in entries if guard["what"] == "MCS")["kind"] = "ntap"
    assert results(gds, entries)["MCS"] == (False, "the ring round MCS is ptap, not ntap")


@pytest.mark.parametrize("refill", [False, True])
@pytest.mark.parametrize("cell, what, implant, other", [("guard_ring", "M1", "psdm", "nsdm"),
                                                        ("pseudo_resistor", "PA", "nsdm", "psdm")])
def test_ring_off_its_implant(tmp_path, cell, what, implant, other, refill):
    gds, guards = built(tmp_path, cell)
    outer, inner = ring_round(gds, area_of(guards_of(guards), what))
    middle = (inner.bottom + inner.top) / 2
    enclosure = KIT.RULES["nsd.5a"]
    patch = Box(inner.right - enclosure, middle - PITCH, outer.right + enclosure, middle + PITCH)
    damaged = cut(gds, [patch], [implant], tmp_path / "cut.gds")
    if refill:
        damaged = paint(damaged, [(other, patch)], tmp_path / "refilled.gds")

    found = results(damaged, guards_of(guards))
    assert found[what] == (False, f"the ring round {what} is not wholly covered by {implant}")
    assert all(ok for name, (ok, _) in found.items() if name != what), found


@pytest.mark.parametrize("cell, what, other", [("guard_ring", "M1", "nsdm"), ("pseudo_resistor", "PA", "psdm")])
def test_ring_under_both_implants(tmp_path, cell, what, other):
    gds, guards = built(tmp_path, cell)
    outer, inner = ring_round(gds, area_of(guards_of(guards), what))
    middle = (inner.bottom + inner.top) / 2
    patch = Box(inner.right, middle - PITCH, outer.right, middle + PITCH)
    damaged = paint(gds, [(other, patch)], tmp_path / "both.gds")

    found = results(damaged, guards_of(guards))
    assert found[what] == (False, f"part of the ring round {what} lies under {other} too")
    assert all(ok for name, (ok, _) in found.items() if name != what), found


@pytest.mark.parametrize("side", ["outside", "inside"])
def test_conductor_off_the_tap(tmp_path, side):
    drawing = Drawing(KIT, "off")
    area = Box(0, 0, 2, 1.5)
    ring = draw_ring(drawing, area.grown(KIT.RING_CLEARANCE), "ptap")
    label_ring(drawing, ring, "VSS")

    # right side of the li1 ring widened past one edge of its tap
    overhang = KIT.RULES["li.1"]
    if side == "outside":
        drawing.rect(KIT.RING_CONDUCTOR, Box(ring.inner.right, ring.inner.bottom, ring.outer.right + overhang, ring.inner.top))
    else:
        drawing.rect(KIT.RING_CONDUCTOR, Box(ring.inner.right - overhang, ring.inner.bottom, ring.outer.right, ring.inner.top))
    gds = drawing.write(tmp_path / "off.gds")

    guard = {"what": "M", "kind": "ptap", "net": "VSS", "area": [area.left, area.bottom, area.right, area.top]}
    assert results(gds, [guard])["M"] == (False, "no closed li1 ring on the tap round M")


# ---- nets -------------------------------------------------------------------

def test_wrong_net(tmp_path):
    gds, guards = built(tmp_path, "pseudo_resistor")
    entries = guards_of(guards)
    next(guard for guard in entries if guard["what"] == "PA")["net"] = "B"

    found = results(gds, entries)
    assert found["PA"] == (False, "the ring round PA is on net A, not B")
    assert found["PB"][0]


def test_net_name_ignores_case(tmp_path):
    gds, guards = built(tmp_path, "pseudo_resistor")
    entries = guards_of(guards)
    next(guard for guard in entries if guard["what"] == "MBI well")["net"] = "vdd"
    assert results(gds, entries)["MBI well"][0]


def test_unnamed_net(tmp_path):
    gds, guards = built(tmp_path, "pseudo_resistor")
    bare = unlabel(gds, "A", tmp_path / "bare.gds")

    found = results(bare, guards_of(guards))
    assert found["PA"] == (False, "the ring round PA is on an unnamed net")
    assert found["PB"][0]


def join_rings(tmp_path, gds, guards, layer):
    """A copy of a pseudo_resistor GDS with PA's and PB's rings joined along their top sides."""
    left, _ = ring_round(gds, area_of(guards, "PA"))
    right, _ = ring_round(gds, area_of(guards, "PB"))
    y = left.top - TAP_WIDTH / 2
    start, end = left.right - TAP_WIDTH / 2, right.left + TAP_WIDTH / 2
    if layer == KIT.RING_CONDUCTOR:
        half = KIT.RULES["li.1"] / 2
        return paint(gds, [(layer, Box(start - half, y - half, end + half, y + half))], tmp_path / "joined.gds")
    half = KIT.RULES["ct.1"] / 2
    cuts = [Box(x - half, y - half, x + half, y + half) for x in (start, end)]
    strip = Box(start - half, y - half, end + half, y + half).grown(KIT.RULES["m1.5"], KIT.RULES["m1.4"])
    return paint(gds, [("mcon", box) for box in cuts] + [(layer, strip)], tmp_path / "joined.gds")


# li1 that leaves the tap already breaks the conductor test, which comes before the net test.
@pytest.mark.parametrize("layer, message", [("met1", "the ring round {} joins the nets A, B"),
                                            ("li1", "no closed li1 ring on the tap round {}")])
def test_joined_rings_fail(tmp_path, layer, message):
    gds, guards = built(tmp_path, "pseudo_resistor")
    joined = join_rings(tmp_path, gds, guards_of(guards), layer)

    found = results(joined, guards_of(guards))
    assert found["PA"] == (False, message.format("PA"))
    assert found["PB"] == (False, message.format("PB"))
    assert all(found[what][0] for what in ("MCS", "MBI", "MBI well", "cell")), found


def test_joined_rings_on_command_line(tmp_path, capsys):
    gds, guards = built(tmp_path, "pseudo_resistor")
    joined = join_rings(tmp_path, gds, guards_of(guards), "met1")
    capsys.readouterr()

    assert main(["--kit", "sky130", str(joined), str(guards)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["FAIL PA: the ring round PA joins the nets A, B",
                         "FAIL PB: the ring round PB joins the nets A, B", "pass MCS: ptap ring on VSS"]
    assert lines[-1] == "ring check: 4 of 6 guarded areas enclosed"


@pytest.mark.parametrize("names, wanted, expected", [
    (("IN", "OUT"), "IN", (False, "the ring round M joins the nets IN, OUT")),
    (("IN", "OUT"), "OUT", (False, "the ring round M joins the nets IN, OUT")),
    (("OUT", "IN"), "in", (False, "the ring round M joins the nets IN, OUT")),
    (("OUT", "IN"), "OUT", (False, "the ring round M joins the nets IN, OUT")),
    (("VDD", "vdd"), "VDD", (True, "ptap ring on VDD")),
    (("vdd", "VDD"), "vdd", (True, "ptap ring on vdd")),
])
def test_ring_with_two_names(tmp_path, names, wanted, expected):
    drawing = Drawing(KIT, "named")
    area = Box(0, 0, 2, 1.5)
    ring = draw_ring(drawing, area.grown(KIT.RING_CLEARANCE), "ptap")
    middle = (ring.inner.bottom + ring.inner.top) / 2
    drawing.label(KIT.RING_CONDUCTOR, names[0], ring.inner.left - TAP_WIDTH / 2, middle)
    drawing.label(KIT.RING_CONDUCTOR, names[1], ring.inner.right + TAP_WIDTH / 2, middle)
    gds = drawing.write(tmp_path / "named.gds")

    guard = {"what": "M", "kind": "ptap", "net": wanted, "area": [area.left, area.bottom, area.right, area.top]}
    assert results(gds, [guard])["M"] == expected


@pytest.mark.parametrize("inner_first", [True, False])
@pytest.mark.parametrize("swapped", [False, True])
def test_innermost_ring_decides(tmp_path, inner_first, swapped):
    drawing = Drawing(KIT, "nested")
    area = Box(0, 0, 2, 1.5)
    boxes = [area.grown(KIT.RING_CLEARANCE), area.grown(2.5)]
    drawn = [draw_ring(drawing, box, "ptap") for box in (boxes if inner_first else boxes[::-1])]
    inner, outer = drawn if inner_first else drawn[::-1]
    label_ring(drawing, inner, "OUT" if swapped else "IN")
    label_ring(drawing, outer, "IN" if swapped else "OUT")
    gds = drawing.write(tmp_path / "nested.gds")

    guard = {"what": "M", "kind": "ptap", "net": "IN", "area": [area.left, area.bottom, area.right, area.top]}
    expected = (False, "the ring round M is on net OUT, not IN") if swapped else (True, "ptap ring on IN")
    assert results(gds, [guard])["M"] == expected


# ---- contacts ---------------------------------------------------------------

def test_side_without_contacts(tmp_path):
    gds, guards = built(tmp_path, "guard_ring")
    outer, inner = ring_round(gds, area_of(guards_of(guards), "M1"))
    side = Box(inner.right, outer.bottom, outer.right, outer.top)
    bare = cut(gds, [side], ["licon"], tmp_path / "bare.gds")

    found = results(bare, guards_of(guards))
    assert found["M1"] == (False, f"a stretch of ring has no contact within {KIT.RING_CONTACT_GAP:g} um")
    assert found["cell"][0]


REACH = round(2 * KIT.RING_CONTACT_GAP, 6)


def row_gaps(gds, row):
    """Spacings (um) between neighbouring licons inside a box, left to right, and whether all lie on the grid."""
    layout, cell = open_layout(gds)
    grid = round(KIT.GRID / layout.dbu)
    found = sorted((box for box in (shape.bbox() for shape in cell.each_shape(layout.layer(*KIT.LAYERS["licon"])))
                    if row.contains(box.p1) and row.contains(box.p2)), key=lambda box: box.left)
    on_grid = all(value % grid == 0 for box in found for value in (box.left, box.bottom, box.right, box.top))
    return [round((after.left - before.right) * layout.dbu, 6) for before, after in zip(found, found[1:])], on_grid


# A gap of exactly twice the reach passes, because the reaches of the two contacts meet.
@pytest.mark.parametrize("gap, passes", [(round(REACH - 0.01, 6), True), (REACH, True), (round(REACH + 0.01, 6), False)])
def test_contact_gap_limit(tmp_path, gap, passes):
    assert snap(gap, KIT.GRID) == gap, f"a {gap:g} um gap is off the {KIT.GRID:g} um grid"
    drawing = Drawing(KIT, "gap")
    area = Box(0, 0, 6, 1)
    ring = draw_ring(drawing, area.grown(KIT.RING_CLEARANCE), "ntap", skip_contacts=(0,))
    label_ring(drawing, ring, "VDD")

    # bottom side contacts, one gap of the given length in the middle
    size = KIT.RULES["licon.1"]
    corner = TAP_WIDTH + KIT.RULES["licon.2"] - (TAP_WIDTH - size) / 2
    bottom = ring.outer.bottom + (TAP_WIDTH - size) / 2
    before = snap((ring.outer.left + ring.outer.right - gap) / 2, KIT.GRID)
    x = before - size
    while x >= ring.outer.left + corner:
        drawing.rect("licon", Box(x, bottom, x + size, bottom + size))
        x = round(x - PITCH, 6)
    x = round(before + gap, 6)
    while x + size <= ring.outer.right - corner:
        drawing.rect("licon", Box(x, bottom, x + size, bottom + size))
        x = round(x + PITCH, 6)
    gds = drawing.write(tmp_path / "gap.gds")

    side = db.DBox(ring.outer.left, ring.outer.bottom, ring.outer.right, ring.inner.bottom).to_itype(KIT.DBU)
    spacings, on_grid = row_gaps(gds, side)
    assert on_grid
    assert max(spacings) == gap and sorted(spacings)[-2] == round(PITCH - size, 6)

    guard = {"what": "M", "kind": "ntap", "net": "VDD", "area": [area.left, area.bottom, area.right, area.top]}
    short = f"a stretch of ring has no contact within {KIT.RING_CONTACT_GAP:g} um"
    assert results(gds, [guard])["M"] == ((True, "ntap ring on VDD") if passes else (False, short))


def test_ring_without_contacts(tmp_path):
    drawing = Drawing(KIT, "bare")
    area = Box(0, 0, 2, 1.5)
    ring = draw_ring(drawing, area.grown(KIT.RING_CLEARANCE), "ntap", skip_contacts=(0, 1, 2, 3))
    label_ring(drawing, ring, "VDD")
    gds = drawing.write(tmp_path / "bare.gds")

    guard = {"what": "M", "kind": "ntap", "net": "VDD", "area": [0, 0, 2, 1.5]}
    assert results(gds, [guard])["M"] == (False, "the ring has no contacts")


# ---- bad inputs -------------------------------------------------------------

def test_failing_ring_exits_one(tmp_path, capsys):
    gds, guards = built(tmp_path, "pseudo_resistor")
    entries = guards_of(guards)
    entries[0]["net"] = "B"
    changed = write_guards(tmp_path / "changed.json", entries)
    capsys.readouterr()

    assert main(["--kit", "sky130", str(gds), str(changed)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "FAIL PA: the ring round PA is on net A, not B"
    assert lines[-1] == "ring check: 5 of 6 guarded areas enclosed"


def garble(tmp_path, name, size=4096):
    path = tmp_path / name
    path.write_bytes(random.Random(7).randbytes(size))
    return path


@pytest.mark.parametrize("damage", ["missing gds", "garbled gds", "truncated gds", "missing json", "garbled json",
                                    "json list", "other kit", "other cell", "missing key", "bad kind",
                                    "text area", "short area", "inverted x", "inverted y", "flat area",
                                    "empty cell"])
def test_bad_input_exits_two(tmp_path, capsys, damage):
    gds, guards = built(tmp_path, "pseudo_resistor")
    entries = guards_of(guards)
    if damage == "missing gds":
        gds = tmp_path / "none.gds"
    elif damage == "garbled gds":
        gds = garble(tmp_path, "garbled.gds")
    elif damage == "truncated gds":
        data = gds.read_bytes()
        gds = tmp_path / "truncated.gds"
        gds.write_bytes(data[:len(data) // 2])
    elif damage == "missing json":
        guards = tmp_path / "none.json"
    elif damage == "garbled json":
        guards = garble(tmp_path, "garbled.json", 300)
    elif damage == "json list":
        guards.write_text("[1, 2]")
    elif damage == "other kit":
        guards = write_guards(tmp_path / "other.json", entries, kit="nokit")
    elif damage == "other cell":
        guards = write_guards(tmp_path / "other.json", entries, cell="guard_ring")
    elif damage == "missing key":
        del entries[2]["area"]
        guards = write_guards(tmp_path / "other.json", entries)
    elif damage == "bad kind":
        entries[2]["kind"] = "nwell"
        guards = write_guards(tmp_path / "other.json", entries)
    elif damage == "text area":
        entries[2]["area"][1] = "low"
        guards = write_guards(tmp_path / "other.json", entries)
    elif damage == "short area":
        entries[2]["area"] = entries[2]["area"][:3]
        guards = write_guards(tmp_path / "other.json", entries)
    elif damage in ("inverted x", "inverted y"):
        left, bottom, right, top = entries[2]["area"]
        entries[2]["area"] = [right, bottom, left, top] if damage == "inverted x" else [left, top, right, bottom]
        guards = write_guards(tmp_path / "other.json", entries)
    elif damage == "flat area":
        entries[2]["area"][2] = entries[2]["area"][0]
        guards = write_guards(tmp_path / "other.json", entries)
    elif damage == "empty cell":
        drawing = Drawing(KIT, "pseudo_resistor")
        gds = drawing.write(tmp_path / "empty.gds")
    capsys.readouterr()

    assert main(["--kit", "sky130", str(gds), str(guards)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")
    if damage in ("text area", "short area", "inverted x", "inverted y", "flat area"):
        assert "guard MCS: area must be [left, bottom, right, top] in um" in captured.err


def test_unknown_kit(tmp_path, capsys):
    gds, guards = built(tmp_path, "guard_ring")
    assert main(["--kit", "nokit", str(gds), str(guards)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# ---- cells without guarded areas ------------------------------------------------

def test_cell_without_devices_needs_no_ring(tmp_path, capsys):
    gds, guards = built(tmp_path, "mim_cap_40f")
    assert guards_of(guards) == []
    capsys.readouterr()
    assert main(["--kit", "sky130", str(gds), str(guards)]) == 0
    assert "holds no device diffusion and no guarded area" in capsys.readouterr().out


def test_device_cell_without_guards_fails(tmp_path, capsys):
    gds, guards = built(tmp_path, "guard_ring")
    emptied = write_guards(tmp_path / "emptied.json", [], cell="guard_ring")
    capsys.readouterr()
    assert main(["--kit", "sky130", str(gds), str(emptied)]) == 1
    assert capsys.readouterr().out == ("FAIL guard_ring: the cell holds device diffusion, "
                                       "but the description marks no area as guarded\n")
