# ---------------------------------------------------------------------------
# tests/test_mim_array.py: MIM array netlist, drawn plates and centroid
# ---------------------------------------------------------------------------
from collections import Counter

import klayout.db as db
import pytest

from cluster_clamp.kits import sky130
from cluster_clamp.primitives.mim_array import MimArray
from spice_lines import devices

MODEL = "sky130_fd_pr__cap_mim_m3_1"
TOLERANCE = 0.005

# (unit_w, unit_l, caps, dummies)
CASES = [
    (4.0, 4.0, (("C1", 4), ("C2", 4)), 16),
    (3.0, 3.0, (("C1", 3),), 12),
    (2.0, 5.0, (("C1", 5), ("C2", 4)), 16),
    (1.5, 1.5, (("A", 2), ("B", 2), ("C", 2)), 14),
    (2.0, 2.0, (("C1", 6), ("C2", 2), ("C3", 8)), 20),
]
IDS = ["two_caps", "one_cap", "odd_and_even", "three_caps", "uneven"]


# ---- helpers ----------------------------------------------------------------
def probe(drawing):
    """[(top net, bottom net, capm box in um)] for every drawn capm, by net extraction."""
    layout, cell = drawing.layout, drawing.cell
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return extractor.make_layer(layout.layer(*sky130.LAYERS[name]), name)

    met2, via2, met3, via3, met4, capm = (layer(name) for name in ("met2", "via2", "met3", "via3", "met4", "capm"))
    # The bottom plate is met3 outside the capm; via3 on a capm lands on the top plate only.
    plate = met3 - capm
    extractor.register(plate, "plate")
    labels = extractor.make_text_layer(layout.layer(*sky130.LAYERS["met3.label"]), "labels")
    for conductor in (met2, plate, met4, capm):
        extractor.connect(conductor)
    for lower, cut, upper in ((met2, via2, plate), (plate, via3, met4), (capm, via3, met4)):
        extractor.connect(lower, cut)
        extractor.connect(cut, upper)
    extractor.connect(plate, labels)
    extractor.extract_netlist()

    units = []
    for polygon in capm.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        middle = box.center()
        top = extractor.probe_net(capm, middle)
        bottom = extractor.probe_net(plate, db.DPoint(box.left - 0.07, middle.y))
        units.append((top.name if top else None, bottom.name if bottom else None, box))
    return units


@pytest.fixture(scope="module", params=CASES, ids=IDS)
def case(request):
    unit_w, unit_l, caps, dummies = request.param
    array = MimArray(unit_w, unit_l, caps)
    drawing, guards = array.draw(sky130)
    drawing.cell.flatten(True)
    return array, dummies, probe(drawing), guards


# ---- netlist ----------------------------------------------------------------
def test_netlist_units(case):
    array, dummies, _, _ = case
    found = devices(array.subckt(sky130).text())
    expected = {}
    for name, count in array.caps:
        expected.update({f"{name}_{index}": (f"{name}T", f"{name}B") for index in range(1, count + 1)})
    expected.update({f"DUM_{index}": ("DUM", "DUM") for index in range(1, dummies + 1)})
    assert {name: nets for name, (nets, _, _) in found.items()} == expected
    for nets, model, params in found.values():
        assert model == MODEL
        assert float(params["W"]) == array.unit_w and float(params["L"]) == array.unit_l
        assert "m" not in {key.lower() for key in params}


def test_ports(case):
    array = case[0]
    expected = [net for name, _ in array.caps for net in (f"{name}T", f"{name}B")] + ["DUM"]
    assert list(array.ports) == expected
    assert array.subckt(sky130).ports == expected


# ---- drawing ----------------------------------------------------------------
def test_drawn_units_match_netlist(case):
    array, _, units, guards = case
    drawn = Counter((top, bottom) for top, bottom, _ in units)
    listed = Counter(nets for nets, _, _ in devices(array.subckt(sky130).text()).values())
    assert drawn == listed
    assert guards == [] and array.guards() == []


def test_unit_size(case):
    array, _, units, _ = case
    for _, _, box in units:
        assert abs(box.width() - array.unit_w) < 1e-6 and abs(box.height() - array.unit_l) < 1e-6


def test_common_centroid(case):
    array, _, units, _ = case
    outline = db.DBox()
    for _, _, box in units:
        outline += box
    middle = outline.center()
    for name, count in array.caps:
        centres = [box.center() for top, _, box in units if top == f"{name}T"]
        assert len(centres) == count
        assert abs(sum(point.x for point in centres) / count - middle.x) < TOLERANCE, name
        assert abs(sum(point.y for point in centres) / count - middle.y) < TOLERANCE, name


# ---- parameters -------------------------------------------------------------
def test_unit_width_limit():
    smallest = sky130.RULES["capm.1"]
    below = round(smallest - sky130.GRID, 6)
    for size in (dict(unit_w=below), dict(unit_l=below)):
        with pytest.raises(ValueError, match="capm.1"):
            MimArray(**size).subckt(sky130)
        with pytest.raises(ValueError, match="capm.1"):
            MimArray(**size).draw(sky130)
    array = MimArray(unit_w=smallest, unit_l=smallest)
    array.subckt(sky130)
    array.draw(sky130)


def test_off_grid_unit():
    with pytest.raises(ValueError, match="grid"):
        MimArray(unit_w=4.003).subckt(sky130)


def test_empty_caps():
    with pytest.raises(ValueError, match="no caps"):
        MimArray(caps=())


def test_count_limit():
    with pytest.raises(ValueError, match="at least 1"):
        MimArray(caps=(("C1", 0),))
    with pytest.raises(ValueError, match="at least 1"):
        MimArray(caps=(("C1", 4), ("C2", -2)))
    MimArray(caps=(("C1", 1),)).subckt(sky130)


def test_not_common_centroid():
    with pytest.raises(ValueError, match="common-centroid"):
        MimArray(caps=(("C1", 3), ("C2", 5)))
    with pytest.raises(ValueError, match="common-centroid"):
        MimArray(caps=(("C1", 1), ("C2", 1)))
    MimArray(caps=(("C1", 3), ("C2", 4)))


def test_names():
    with pytest.raises(ValueError, match="repeat"):
        MimArray(caps=(("C1", 2), ("C1", 2)))
    with pytest.raises(ValueError, match="DUM"):
        MimArray(caps=(("DUM", 2),))
