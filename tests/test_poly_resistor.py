# ---------------------------------------------------------------------------
# test_poly_resistor.py: resistor pieces agree between SPICE and GDS
# ---------------------------------------------------------------------------
import types

import klayout.db as db
import pytest

from cluster_clamp.kits import sky130
from cluster_clamp.primitives.poly_resistor import PolyResistor
from ngspice_deck import printed, simulate
from spice_lines import devices

MIN_LENGTH = sky130.RESISTOR_MIN_LENGTH
piece_resistance = sky130.resistor_ohms

TOLERANCE = 0.005

CASES = [
    # value    kind     width  pieces  length
    (100e3,    "xhigh", 0.69,  2,      15.85),
    (700e3,    "xhigh", 0.69,  12,     18.49),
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


def test_port_labels():
    drawing, _ = PolyResistor().draw(sky130)
    drawing.cell.flatten(True)
    texts = db.Texts(drawing.cell.begin_shapes_rec(drawing.layer("met1.label")))
    assert sorted(text.string for text in texts.each()) == ["A", "B", "VSS"]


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
@pytest.mark.parametrize("value, kind", [(100e3, "xhigh"), (50e3, "high")])
def test_value_in_ngspice(tmp_path, value, kind):
    cell = PolyResistor(value=value, kind=kind, name="r_sim").subckt(sky130)
    stdout = simulate(tmp_path, "resistance of the drawn value", cell.text(), ["X1 a 0 0 r_sim", "I1 0 a 1u"],
                      ["op", "let ohms = v(a) / 1u", "print ohms"])
    assert printed(stdout, "ohms") == pytest.approx(value, rel=0.02)
