# ---------------------------------------------------------------------------
# test_poly_resistor.py: resistor pieces agree between SPICE and GDS
# ---------------------------------------------------------------------------
import types

import klayout.db as db
import pytest

from cluster_clamp.geometry.contacts import PIN_SIDE
from cluster_clamp.geometry.drawing import Box, Drawing
from cluster_clamp.kits import sky130
from cluster_clamp.primitives.poly_resistor import PolyResistor
from ngspice_deck import printed, simulate
from spice_lines import devices

MIN_LENGTH = sky130.RESISTOR_MIN_LENGTH
piece_resistance = sky130.resistor_ohms

TOLERANCE = 0.005
# Nothing of these cells may reach met3, so that the block above can route there.
ABOVE_MET2 = ("via2", "met3", "via3", "met4", "capm", "met3.label", "met4.label")

CASES = [
    # value    kind     width  pieces  length
    (100e3,    "xhigh", 0.69,  2,      15.85),
    (700e3,    "xhigh", 0.69,  12,     18.49),
    (2e6,      "xhigh", 0.69,  32,     19.815),
    (4e3,      "xhigh", 0.69,  1,      1.27),
    (50e3,     "high",  0.69,  6,      16.55),
]


# ---- readers ---------------------------------------------------------------
def pieces(cell):
    """[(nets, model, L)] of the subcircuit's device lines, in the order written."""
    return [(nets, model, params["L"]) for nets, model, params in devices(cell.text()).values()]


def bodies(resistor):
    """Bounding boxes in um of poly under the resistor marker, one per piece."""
    drawing, _ = resistor.draw(sky130)
    drawing.cell.flatten(True)
    body = drawing.region("poly") & drawing.region("poly.res")
    return [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in body.each()], drawing


def piece_nets(drawing):
    """[(bottom net, top net, body box in um)] of every drawn piece, left to right, by net extraction.

    Only the heads of the poly conduct, so that no piece shorts its own ends. A net that carries
    a met2 label takes its name, and any other reads as $N.
    """
    layout, cell = drawing.layout, drawing.cell
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return extractor.make_layer(layout.layer(*sky130.LAYERS[name]), name)

    poly, marker, tap, licon, li1, mcon, met1, via, met2 = (
        layer(name) for name in ("poly", "poly.res", "tap", "licon", "li1", "mcon", "met1", "via", "met2"))
    heads = poly - marker
    extractor.register(heads, "heads")
    labels = extractor.make_text_layer(layout.layer(*sky130.LAYERS["met2.label"]), "labels")
    for conductor in (heads, tap, li1, met1, met2):
        extractor.connect(conductor)
    for lower, cut, upper in ((heads, licon, li1), (tap, licon, li1), (li1, mcon, met1), (met1, via, met2)):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.connect(met2, labels)
    extractor.extract_netlist()

    found = []
    for polygon in (poly & marker).each():
        box = polygon.bbox().to_dtype(layout.dbu)
        middle = box.center().x
        ends = [extractor.probe_net(heads, db.DPoint(middle, y)) for y in (box.bottom - 0.01, box.top + 0.01)]
        found.append((*(net.expanded_name() if net else None for net in ends), box))
    return sorted(found, key=lambda piece: piece[2].left)


def series_count(pairs, start, end):
    """(count, pieces left over): the pieces in series from net start to net end, each taken once.

    Raises AssertionError where the path branches or stops short of end.
    """
    left = list(pairs)
    net, count = start, 0
    while net != end:
        touching = [pair for pair in left if net in pair]
        assert len(touching) == 1, f"{len(touching)} pieces leave {net} on the way from {start} to {end}"
        pair = touching[0]
        left.remove(pair)
        net = pair[1] if pair[0] == net else pair[0]
        count += 1
    return count, left


def check_pins(drawing, ports):
    """Every port is a met2 label on a square met2 pad of PIN_SIDE or more over a via onto met1."""
    drawing.cell.flatten(True)
    texts = db.Texts(drawing.cell.begin_shapes_rec(drawing.layer("met2.label")))
    assert sorted(text.string for text in texts.each()) == sorted(ports)
    dbu = drawing.layout.dbu
    met2, via, met1 = drawing.region("met2"), drawing.region("via"), drawing.region("met1")
    for text in texts.each():
        point = db.Point(text.x, text.y)
        pads = [polygon for polygon in met2.each() if polygon.inside(point)]
        assert len(pads) == 1, f"{text.string} sits on {len(pads)} met2 shapes"
        pad = db.Region(pads[0])
        box = pads[0].bbox().to_dtype(dbu)
        assert pads[0].is_box() and min(box.width(), box.height()) >= PIN_SIDE - 1e-9, f"{text.string} pad {box}"
        cuts = via & pad
        assert not cuts.is_empty(), f"no via under the {text.string} pad"
        assert (cuts - met1).is_empty(), f"a via under the {text.string} pad misses met1"
    stray = db.Texts(drawing.cell.begin_shapes_rec(drawing.layer("met1.label")))
    assert {text.string for text in stray.each()} <= set(ports)
    for name in ABOVE_MET2:
        assert drawing.cell.bbox_per_layer(drawing.layer(name)).empty(), f"{drawing.name} draws on {name}"


# ---- netlist -----------------------------------------------------------------
@pytest.mark.parametrize("value, kind, width, count, length", CASES)
def test_pieces_for_value(value, kind, width, count, length):
    resistor = PolyResistor(value, kind, width)
    found = pieces(resistor.subckt(sky130))
    assert len(found) == count
    assert all(model == resistor.check(sky130) for _, model, _ in found)
    assert sum(size for _, _, size in found) == pytest.approx(count * length, abs=1e-6)
    assert all(size <= resistor.max_segment for _, _, size in found)
    # The length lands on the grid, which moves each piece by up to half a grid step.
    slope = piece_resistance(kind, width, 1.0) - piece_resistance(kind, width, 0.0)
    assert abs(resistor.resistance(sky130) - value) <= count * slope * sky130.GRID / 2


def test_pieces_in_series():
    cell = PolyResistor(700e3).subckt(sky130)
    assert cell.ports == ["A", "B", "VSS"]
    chain = [nets for nets, _, _ in pieces(cell)]
    assert chain[0][0] == "A" and chain[-1][1] == "B"
    for first, second in zip(chain, chain[1:]):
        assert first[1] == second[0]
    assert all(nets[2] == "VSS" for nets in chain)


def test_model_names():
    assert PolyResistor().check(sky130) == "sky130_fd_pr__res_xhigh_po_0p69"
    assert PolyResistor(10e3, "high", 0.35).check(sky130) == "sky130_fd_pr__res_high_po_0p35"
    assert PolyResistor(10e3, "xhigh", 5.73).check(sky130) == "sky130_fd_pr__res_xhigh_po_5p73"


# ---- layout against netlist ----------------------------------------------------
@pytest.mark.parametrize("value, kind, width, count, length", CASES)
def test_drawn_bodies_match_netlist(value, kind, width, count, length):
    resistor = PolyResistor(value, kind, width)
    boxes, drawing = bodies(resistor)
    assert len(boxes) == count
    for box in boxes:
        assert abs(box.height() - length) < TOLERANCE
        assert abs(box.width() - width) < 1e-6

    implant = drawing.region("urpm" if kind == "xhigh" else "rpm")
    other = drawing.region("rpm" if kind == "xhigh" else "urpm")
    body = drawing.region("poly") & drawing.region("poly.res")
    assert (body - implant).is_empty() and other.is_empty()


@pytest.mark.parametrize("value, kind, width, count, length", CASES)
def test_drawn_pieces_in_series(value, kind, width, count, length):
    drawing, _ = PolyResistor(value, kind, width).draw(sky130)
    pieces = piece_nets(drawing)
    assert len(pieces) == count
    found, left = series_count([(bottom, top) for bottom, top, _ in pieces], "A", "B")
    assert found == count and left == []


@pytest.mark.parametrize("value, kind, width, count, length", CASES)
def test_port_pins(value, kind, width, count, length):
    drawing, _ = PolyResistor(value, kind, width).draw(sky130)
    check_pins(drawing, PolyResistor.ports)


def test_series_count_refuses_a_branch():
    with pytest.raises(AssertionError, match="2 pieces leave N1"):
        series_count([("A", "N1"), ("N1", "B"), ("N1", "C")], "A", "B")
    with pytest.raises(AssertionError, match="0 pieces leave N1"):
        series_count([("A", "N1"), ("N2", "B")], "A", "B")
    assert series_count([("N1", "B"), ("A", "N1"), ("C", "C")], "A", "B") == (2, [("C", "C")])


def test_pin_check_refuses_small_pad_and_met3():
    drawing, _ = PolyResistor().draw(sky130)
    drawing.cell.flatten(True)
    texts = db.Texts(drawing.cell.begin_shapes_rec(drawing.layer("met2.label")))
    a = next(text for text in texts.each() if text.string == "A")
    x, y = a.x * sky130.DBU, a.y * sky130.DBU

    # a pad one grid step short of the side
    small = Drawing(sky130, "small")
    short = PIN_SIDE - sky130.GRID
    small.rect("met2", Box(x - short / 2, y - short / 2, x + short / 2, y + short / 2))
    small.rect("via", Box(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
    small.rect("met1", Box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    small.label("met2", "A", x, y)
    with pytest.raises(AssertionError, match="A pad"):
        check_pins(small, ["A"])

    # a pad with no via
    bare = Drawing(sky130, "bare")
    bare.rect("met2", Box(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
    bare.label("met2", "A", x, y)
    with pytest.raises(AssertionError, match="no via"):
        check_pins(bare, ["A"])

    # anything on met3
    drawing.rect("met3", Box(0, 0, 1, 1))
    with pytest.raises(AssertionError, match="met3"):
        check_pins(drawing, PolyResistor.ports)


def test_no_guard_ring():
    resistor = PolyResistor()
    assert resistor.guards() == []
    assert resistor.draw(sky130)[1] == []


# ---- limits ----------------------------------------------------------------
def refused(resistor, message):
    """Both views refuse the resistor with the message."""
    for make in (resistor.subckt, resistor.draw):
        with pytest.raises(ValueError, match=message):
            make(sky130)


def test_kind():
    refused(PolyResistor(kind="low"), "kind")
    PolyResistor(kind="high").subckt(sky130)


def test_width():
    for width in (0.345, 0.355, 0.70, 1.0):
        refused(PolyResistor(width=width), "width")
    PolyResistor(width=0.35).subckt(sky130)


def test_value():
    for value in (0.0, -1.0):
        refused(PolyResistor(value), "positive")
    smallest = piece_resistance("xhigh", 0.69, MIN_LENGTH)
    refused(PolyResistor(smallest - 1), "too small for one segment")
    assert PolyResistor(smallest + 1).pieces(sky130) == (1, MIN_LENGTH)


def test_segment_limit():
    refused(PolyResistor(max_segment=MIN_LENGTH - sky130.GRID), "segment limit")
    refused(PolyResistor(10e3, max_segment=MIN_LENGTH), "no number of pieces")
    assert PolyResistor(10e3, max_segment=2 * MIN_LENGTH).pieces(sky130) == (4, 0.795)


def test_kit_without_resistors():
    with pytest.raises(ValueError, match="names no poly resistor"):
        PolyResistor().subckt(types.SimpleNamespace(NAME="nokit"))


# ---- second opinion: ngspice on the kit models -------------------------------
@pytest.mark.parametrize("value, kind", [(100e3, "xhigh"), (2e6, "xhigh"), (50e3, "high")])
def test_value_in_ngspice(tmp_path, value, kind):
    cell = PolyResistor(value=value, kind=kind, name="r_sim").subckt(sky130)
    stdout = simulate(tmp_path, "resistance of the drawn value", cell.text(), ["X1 a 0 0 r_sim", "I1 0 a 1u"],
                      ["op", "let ohms = v(a) / 1u", "print ohms"])
    assert printed(stdout, "ohms") == pytest.approx(value, rel=0.02)
