# ---------------------------------------------------------------------------
# tests/test_mim_array.py: MIM array netlist, drawn plates and centroid
# ---------------------------------------------------------------------------
import types
from collections import Counter

import klayout.db as db
import pytest

from cluster_clamp.kits import sky130
from cluster_clamp.primitives.mim_array import MimArray
from mim_nets import probe
from ngspice_deck import printed, simulate
from spice_lines import devices

MODEL = "sky130_fd_pr__cap_mim_m3_1"
TOLERANCE = 0.005

# (unit_w, unit_l, caps, dummy rail, dummies)
CASES = [
    (4.0, 4.0, (("C1", 4), ("C2", 4)), "VSS", 16),
    (3.0, 3.0, (("C1", 3),), "AVSS", 12),
    (2.0, 5.0, (("C1", 5), ("C2", 4)), "VSS", 16),
    (1.5, 1.5, (("A", 2), ("B", 2), ("C", 2)), "VSS", 14),
    (2.0, 2.0, (("C1", 6), ("C2", 2), ("C3", 8)), "GND", 20),
]
IDS = ["two_caps", "one_cap", "odd_and_even", "three_caps", "uneven"]


@pytest.fixture(scope="module", params=CASES, ids=IDS)
def case(request):
    unit_w, unit_l, caps, rail, dummies = request.param
    array = MimArray(unit_w, unit_l, caps, rail)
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
    rail = array.dummy_rail
    expected.update({f"{rail}_{index}": (rail, rail) for index in range(1, dummies + 1)})
    assert {name: nets for name, (nets, _, _) in found.items()} == expected
    for nets, model, params in found.values():
        assert model == MODEL
        assert float(params["W"]) == array.unit_w and float(params["L"]) == array.unit_l
        assert "m" not in {key.lower() for key in params}


def test_ports(case):
    array = case[0]
    expected = [net for name, _ in array.caps for net in (f"{name}T", f"{name}B")] + [array.dummy_rail]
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
    MimArray(caps=(("DUM", 2),))


def test_dummy_rail_names():
    for caps, rail in (((("VSS", 2),), "VSS"), ((("C1", 2),), "C1T"), ((("C1", 2),), "C1B")):
        with pytest.raises(ValueError, match="apart from the dummy rail"):
            MimArray(caps=caps, dummy_rail=rail)
    for rail in ("", "V SS", "1VSS", None):
        with pytest.raises(ValueError, match="not a plain net name"):
            MimArray(dummy_rail=rail)
    MimArray(caps=(("VS", 2),), dummy_rail="VSS")
    MimArray(caps=(("C1", 2),), dummy_rail="C1T1")


def test_dummy_rail_drawn():
    """Both plates of every dummy are on the rail, and the rail strip carries its label."""
    array = MimArray(3.0, 3.0, (("C1", 2),), "AVSS")
    drawing, _ = array.draw(sky130)
    drawing.cell.flatten(True)
    units = probe(drawing)
    assert sum(1 for top, bottom, _ in units if top == bottom == "AVSS") == array.dummies()
    texts = db.Texts(drawing.cell.begin_shapes_rec(drawing.layer("met3.label")))
    assert sorted(text.string for text in texts.each()) == sorted(array.ports)


def test_kit_without_mim():
    nokit = types.SimpleNamespace(NAME="nokit", MODELS={}, RULES=sky130.RULES, GRID=sky130.GRID)
    for make in (MimArray().subckt, MimArray().draw):
        with pytest.raises(ValueError, match="the kit nokit names no MIM capacitor"):
            make(nokit)


# ---- second opinion: ngspice on the kit model --------------------------------
def test_values_in_ngspice(tmp_path):
    array = MimArray(4.0, 4.0, (("C1", 4), ("C2", 2)), name="a_sim")
    cell = array.subckt(sky130)
    body = ["V1 c1t 0 dc 0 ac 1", "V2 c2t 0 dc 0 ac 1", "X1 c1t 0 c2t 0 0 a_sim"]
    control = ["ac lin 1 1e6 1e6", "let c1 = mag(i(v1)) / (2 * pi * 1e6)", "let c2 = mag(i(v2)) / (2 * pi * 1e6)",
               "print c1", "print c2"]
    stdout = simulate(tmp_path, "capacitance of each cap of the array", cell.text(), body, control)
    unit = sky130.mim_farads(4.0, 4.0)
    assert printed(stdout, "c1") == pytest.approx(4 * unit, rel=0.05)
    assert printed(stdout, "c2") == pytest.approx(2 * unit, rel=0.05)
