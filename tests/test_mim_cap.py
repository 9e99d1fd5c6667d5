# ---------------------------------------------------------------------------
# tests/test_mim_cap.py: plain MIM capacitor pieces, plates and value
# ---------------------------------------------------------------------------
import types

import klayout.db as db
import pytest

from cluster_clamp.kits import sky130
from cluster_clamp.primitives.mim_cap import MimCap
from mim_nets import probe
from ngspice_deck import printed, simulate
from spice_lines import devices

MODEL = "sky130_fd_pr__cap_mim_m3_1"
GRID = sky130.GRID
SMALLEST = sky130.RULES["capm.1"]
ALLOWED = {"met3", "capm", "via3", "met4", "met3.label", "met4.label"}

CASES = [
    # value    max_side  rows  columns  w       l
    (6e-12,    30.0,     2,    2,       27.235, 27.235),
    (40e-15,   30.0,     1,    1,       4.32,   4.325),
    (40e-15,   3.0,      2,    2,       2.085,  2.085),
    (6e-12,    60.0,     1,    2,       27.065, 54.965),
    (1.5e-12,  30.0,     1,    1,       27.235, 27.235),
    (55e-15,   30.0,     1,    1,       5.095,  5.095),
]
IDS = ["6p", "40f", "40f_small_side", "6p_60um", "1p5", "55f"]


@pytest.fixture(scope="module", params=CASES, ids=IDS)
def case(request):
    value, max_side, rows, columns, w, l = request.param
    cap = MimCap(value, max_side)
    drawing, guards = cap.draw(sky130)
    drawing.cell.flatten(True)
    return cap, (rows, columns, w, l), drawing, guards


def grid_error(count, w):
    """Largest value error when l lands on the grid."""
    return count * sky130.MIM_AREA_CAP * (w + sky130.MIM_DW) * GRID / 2


# ---- netlist ----------------------------------------------------------------
def test_netlist_pieces(case):
    cap, (rows, columns, w, l), _, _ = case
    cell = cap.subckt(sky130)
    assert cell.ports == ["T", "B"]
    found = devices(cell.text())
    assert len(found) == rows * columns
    for nets, model, params in found.values():
        assert nets == ("T", "B") and model == MODEL
        assert params["W"] == pytest.approx(w, abs=1e-9) and params["L"] == pytest.approx(l, abs=1e-9)
        assert "m" not in {key.lower() for key in params}
    total = sum(sky130.mim_farads(params["W"], params["L"]) for _, _, params in found.values())
    assert abs(total - cap.value) <= grid_error(len(found), w)


def test_kit_value():
    assert sky130.mim_farads(1.0, 1.0) == pytest.approx(2e-15 * 1.15 * 1.15)
    assert sky130.mim_farads(27.235, 27.235) == pytest.approx(2e-15 * 27.385 * 27.385)


# ---- drawing ----------------------------------------------------------------
def test_drawn_pieces_match_netlist(case):
    cap, (rows, columns, w, l), drawing, guards = case
    units = probe(drawing)
    assert len(units) == rows * columns
    for top, bottom, box in units:
        assert (top, bottom) == ("T", "B")
        assert abs(box.width() - w) < 1e-6 and abs(box.height() - l) < 1e-6
    assert guards == [] and cap.guards() == []


def test_pieces_at_capm_space(case):
    _, (rows, columns, _, _), drawing, _ = case
    capm = drawing.region("capm")
    space = sky130.RULES["capm.2a"]
    assert capm.count() == rows * columns
    assert capm.space_check(round(space / sky130.DBU)).is_empty()
    if rows * columns > 1:
        assert not capm.space_check(round(space / sky130.DBU) + 1).is_empty()


def test_nothing_below_met3(case):
    _, _, drawing, _ = case
    names = {value: key for key, value in sky130.LAYERS.items()}
    used = set()
    for index in drawing.layout.layer_indexes():
        if not drawing.cell.bbox_per_layer(index).empty():
            info = drawing.layout.get_info(index)
            used.add(names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}"))
    assert used <= ALLOWED, used - ALLOWED


def test_one_plate_and_one_sheet(case):
    _, _, drawing, _ = case
    outline = drawing.cell.dbbox()
    for layer in ("met3", "met4"):
        assert drawing.region(layer).count() == 1
    assert drawing.region("met3").bbox().to_dtype(sky130.DBU) == outline


def test_port_labels(case):
    _, _, drawing, _ = case
    found = {}
    for layer in ("met3", "met4"):
        texts = db.Texts(drawing.cell.begin_shapes_rec(drawing.layer(f"{layer}.label")))
        found[layer] = [text for text in texts.each()]
    assert [text.string for text in found["met4"]] == ["T"]
    assert [text.string for text in found["met3"]] == ["B"]
    # B must sit on met3 outside every capm, where Magic reads the bottom plate.
    text = found["met3"][0]
    spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
    assert (drawing.region("met3") - drawing.region("capm")).interacting(spot).count() == 1
    assert drawing.region("capm").interacting(spot).is_empty()


@pytest.mark.parametrize("value, limit", [(6e-12, 3300.0), (40e-15, 80.0)])
def test_area(value, limit):
    drawing, _ = MimCap(value).draw(sky130)
    assert drawing.cell.dbbox().area() <= limit


def test_capm6_splits_a_wide_piece():
    # One 63 um piece would give the squarest outline, but capm.6 refuses it.
    pieces = MimCap(8e-12, 100.0).pieces(sky130)
    assert pieces.count > 1
    assert min(pieces.w, pieces.l) <= sky130.RULES["capm.6"]


# ---- squarest outline -----------------------------------------------------------
def squarest(value, max_side, most=4):
    """(longest side, area) of the best outline over small arrangements and every grid width, by brute force."""
    rules, dw = sky130.RULES, sky130.MIM_DW
    space, rim = rules["capm.2a"], rules["capm.3"]
    best = None
    for rows in range(1, most + 1):
        for columns in range(1, most + 1):
            product = value / (rows * columns) / sky130.MIM_AREA_CAP
            for step in range(round((max_side - SMALLEST) / GRID) + 1):
                w = round(SMALLEST + step * GRID, 6)
                l = round(round((product / (w + dw) - dw) / GRID) * GRID, 6)
                if l < SMALLEST or l > max_side or min(w, l) > rules["capm.6"]:
                    continue
                width = columns * w + (columns - 1) * space + 2 * rim
                height = rows * l + (rows - 1) * space + 2 * rim
                key = (round(max(width, height), 6), round(width * height, 6))
                if best is None or key < best:
                    best = key
    return best


@pytest.mark.parametrize("value, max_side", [(6e-12, 30.0), (3e-12, 30.0), (40e-15, 3.0), (20e-15, 2.5),
                                              (100e-15, 4.0), (200e-15, 6.0)])
def test_squarest_outline(value, max_side):
    pieces = MimCap(value, max_side).pieces(sky130)
    longest, area = squarest(value, max_side)
    # The chosen widths land on the grid, so the search may find an outline up to two steps shorter.
    assert longest - 1e-6 <= max(pieces.width, pieces.height) <= longest + 2 * GRID
    assert pieces.area <= area * 1.01


def test_outline_near_square():
    for value in (6e-12, 3e-12, 1.5e-12, 40e-15):
        pieces = MimCap(value).pieces(sky130)
        assert max(pieces.width, pieces.height) / min(pieces.width, pieces.height) < 1.05, value


# ---- limits ----------------------------------------------------------------
def refused(cap, message):
    for make in (cap.subckt, cap.draw):
        with pytest.raises(ValueError, match=message):
            make(sky130)


def test_value_positive():
    for value in (0.0, -1e-15):
        refused(MimCap(value), "positive")


def test_value_smallest_piece():
    least = sky130.mim_farads(SMALLEST, SMALLEST)
    refused(MimCap(least * 0.999), "too small for one piece")
    pieces = MimCap(least).pieces(sky130)
    assert (pieces.count, pieces.w, pieces.l) == (1, SMALLEST, SMALLEST)


def test_side_limit():
    least = sky130.mim_farads(SMALLEST, SMALLEST)
    refused(MimCap(least, round(SMALLEST - GRID, 6)), "capm.1")
    pieces = MimCap(4 * least, SMALLEST).pieces(sky130)
    assert (pieces.count, pieces.w, pieces.l) == (4, SMALLEST, SMALLEST)
    refused(MimCap(40e-15, SMALLEST), "no 16 by 16 or fewer equal pieces")


def test_side_grid():
    refused(MimCap(max_side=30.003), "grid")
    MimCap(max_side=30.005).subckt(sky130)


def test_kit_without_mim():
    with pytest.raises(ValueError, match="names no MIM"):
        MimCap().subckt(types.SimpleNamespace(NAME="nokit"))
    with pytest.raises(ValueError, match="names no MIM"):
        MimCap().draw(types.SimpleNamespace(NAME="nokit", MODELS={"mim": MODEL}))


# ---- second opinion: ngspice on the kit model --------------------------------
@pytest.mark.parametrize("value", [6e-12, 55e-15], ids=["6p", "55f"])
def test_value_in_ngspice(tmp_path, value):
    cell = MimCap(value, name="c_sim").subckt(sky130)
    stdout = simulate(tmp_path, "capacitance of the written value", cell.text(), ["V1 t 0 dc 0 ac 1", "X1 t 0 c_sim"],
                      ["ac lin 1 1e6 1e6", "let farads = mag(i(v1)) / (2 * pi * 1e6)", "print farads"])
    assert printed(stdout, "farads") == pytest.approx(value, rel=0.05)
