# ---------------------------------------------------------------------------
# test_poly_divider.py: divider units, row order, pins and ratio
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from cluster_clamp.build import build
from cluster_clamp.description import DescriptionError, read
from cluster_clamp.geometry.drawing import Drawing
from cluster_clamp.geometry.resistor import draw_row, row_routes
from cluster_clamp.kits import sky130
from cluster_clamp.primitives.poly_divider import PolyDivider
from ngspice_deck import printed, simulate
from spice_lines import devices
from test_poly_resistor import TOLERANCE, check_pins, piece_nets, series_count

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "designs" / "clamp.toml"
MODEL = "sky130_fd_pr__res_xhigh_po_0p69"
DUMMIES = ("RD1", "RD2")

# Each 100 kOhm unit is two pieces of this length.
UNIT_PIECES = 2
UNIT_LENGTH = 15.85

RATIO_TOLERANCE = 0.002
TOTAL_TOLERANCE = 0.02

SHAPES = [
    # unit     units  pieces per unit
    (100e3,    8,     2),
    (100e3,    2,     2),
    (100e3,    3,     2),
    (4e3,      9,     1),
]
SHAPE_IDS = ["8x100k", "2x100k", "3x100k", "9x4k"]


# ---- netlist -----------------------------------------------------------------
def test_description_cell():
    cells, _ = read(DESIGN)
    divider = cells["poly_divider"]
    assert isinstance(divider, PolyDivider)
    assert (divider.unit, divider.units, divider.kind, divider.width) == (100e3, 8, "xhigh", 0.69)


def test_units_in_netlist():
    cell = PolyDivider().subckt(sky130)
    assert cell.ports == ["TOP", "TAP", "BOT", "VSS"]
    found = devices(cell.text())
    assert len(found) == 8 * UNIT_PIECES + 2
    for unit in range(1, 9):
        pieces = {name: line for name, line in found.items() if name.startswith(f"R{unit}_")}
        assert len(pieces) == UNIT_PIECES, f"unit {unit}"
        for nets, model, params in pieces.values():
            assert model == MODEL and nets[2] == "VSS"
            assert params["L"] == pytest.approx(UNIT_LENGTH, abs=1e-9)
    for dummy in DUMMIES:
        nets, model, params = found[dummy]
        assert nets == ("VSS", "VSS", "VSS") and model == MODEL
        assert params["L"] == pytest.approx(UNIT_LENGTH, abs=1e-9)


def test_tap_at_an_eighth_in_netlist():
    found = devices(PolyDivider().subckt(sky130).text())
    pairs = [nets[:2] for nets, _, _ in found.values()]
    upper, left = series_count(pairs, "TOP", "TAP")
    lower, left = series_count(left, "TAP", "BOT")
    assert (upper, lower) == (7 * UNIT_PIECES, UNIT_PIECES)
    assert lower / (upper + lower) == 1 / 8
    assert left == [("VSS", "VSS"), ("VSS", "VSS")]


@pytest.mark.parametrize("unit, units, count", SHAPES, ids=SHAPE_IDS)
def test_row_order(unit, units, count):
    divider = PolyDivider(unit, units)
    row = divider.row(sky130)
    names = [device for device, _, _ in row]
    assert (names[0], names[-1]) == DUMMIES
    assert sorted(names) == sorted(devices(divider.subckt(sky130).text()))

    # the lone unit sits at the centroid of the series units
    lone = [position for position, name in enumerate(names) if name.startswith(f"R{units}_")]
    series = [position for position, name in enumerate(names) if name not in DUMMIES and position not in lone]
    assert len(lone) == count and len(series) == (units - 1) * count
    assert lone == list(range(lone[0], lone[0] + count))
    assert sum(series) / len(series) == sum(lone) / len(lone)


# ---- layout ------------------------------------------------------------------
@pytest.mark.parametrize("unit, units, count", SHAPES, ids=SHAPE_IDS)
def test_drawn_row_matches_netlist(unit, units, count):
    divider = PolyDivider(unit, units)
    _, length = divider.piece().pieces(sky130)
    drawing, guards = divider.draw(sky130)
    pieces = piece_nets(drawing)
    assert len(pieces) == units * count + 2 and guards == []
    for _, _, box in pieces:
        assert abs(box.height() - length) < TOLERANCE
        assert abs(box.width() - divider.width) < 1e-6

    # port heads as planned
    for (device, bottom, top), (drawn_bottom, drawn_top, _) in zip(divider.row(sky130), pieces):
        for planned, drawn in ((bottom, drawn_bottom), (top, drawn_top)):
            if planned in divider.ports:
                assert drawn == planned, f"{device}: a head on {drawn}, planned on {planned}"

    # series paths and dummies as drawn
    pairs = [(bottom, top) for bottom, top, _ in pieces]
    upper, left = series_count(pairs, "TOP", "TAP")
    lower, left = series_count(left, "TAP", "BOT")
    assert (upper, lower) == ((units - 1) * count, count)
    assert left == [("VSS", "VSS"), ("VSS", "VSS")]
    assert pairs[0] == pairs[-1] == ("VSS", "VSS")

    # centroids of the drawn bodies
    middles = [box.center().x for _, _, box in pieces]
    lone = [middle for middle, (device, _, _) in zip(middles, divider.row(sky130)) if device.startswith(f"R{units}_")]
    series = [middle for middle, (device, _, _) in zip(middles, divider.row(sky130))
              if device not in DUMMIES and not device.startswith(f"R{units}_")]
    assert abs(sum(series) / len(series) - sum(lone) / len(lone)) < 1e-6


@pytest.mark.parametrize("unit, units, count", SHAPES, ids=SHAPE_IDS)
def test_port_pins(unit, units, count):
    drawing, _ = PolyDivider(unit, units).draw(sky130)
    check_pins(drawing, PolyDivider.ports)


def test_no_guard_ring():
    divider = PolyDivider()
    assert divider.guards() == []
    assert divider.draw(sky130)[1] == []


# ---- limits ------------------------------------------------------------------
def refused(divider, message):
    """Both views refuse the divider with the message."""
    for make in (divider.subckt, divider.draw):
        with pytest.raises(ValueError, match=message):
            make(sky130)


def test_units():
    for units in (1, 0, -8):
        refused(PolyDivider(units=units), "at least two units")
    for units in (8.0, True, "8"):
        refused(PolyDivider(units=units), "units must be a whole number")
    PolyDivider(units=2).draw(sky130)


def test_series_pieces_split_evenly():
    refused(PolyDivider(4e3, 8), "7 series pieces .* cannot be split evenly")
    PolyDivider(4e3, 9).draw(sky130)


def test_unit_value():
    refused(PolyDivider(0.0), "positive")
    refused(PolyDivider(width=0.70), "width")


@pytest.mark.parametrize("case, message", [
    ("divider_units_text.toml",     "units must be a whole number"),
    ("divider_units_fraction.toml", "units must be a whole number"),
    ("divider_garbled.toml",        "not valid TOML"),
])
def test_bad_description(case, message):
    with pytest.raises(DescriptionError, match=message):
        read(CASES / case)


def test_one_unit_writes_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(ValueError, match="at least two units"):
        build(CASES / "divider_one_unit.toml", "sky130", out)
    assert not out.exists()


def test_two_units_build(tmp_path):
    build(CASES / "divider_two_units.toml", "sky130", tmp_path)
    text = (tmp_path / "spice" / "poly_divider.spice").read_text()
    pairs = [nets[:2] for nets, _, _ in devices(text).values()]
    upper, left = series_count(pairs, "TOP", "TAP")
    lower, left = series_count(left, "TAP", "BOT")
    assert upper == lower == UNIT_PIECES


# ---- row routing -------------------------------------------------------------
END = ("VSS", "VSS")


@pytest.mark.parametrize("nets, message", [
    ([END, ("A", "B")],                               "a piece on VSS at each end"),
    ([("A", "B"), ("B", "C"), END],                   "a piece on VSS at each end"),
    ([END, ("A", "VSS"), END],                        "only the end pieces"),
    ([END, ("A", "A"), END],                          "shorted"),
    ([END, ("A", "N"), ("B", "C"), ("N", "D"), END],  "reach heads on both sides"),
    ([END, ("A", "N"), ("B", "M"), ("C", "N"), ("D", "M"), END], "all need a bridge on one side"),
    ([END, ("A", "N"), ("M", "B"), ("C", "N"), ("M", "D"), END], "no side for the VSS rail"),
])
def test_row_refused(nets, message):
    with pytest.raises(ValueError, match=message):
        row_routes(nets, "VSS")


def test_rail_opposite_the_bridge():
    links, bridges, rail = row_routes([END, ("A", "N"), ("B", "C"), ("D", "N"), END], "VSS")
    assert (links, bridges, rail) == ([], [(1, "N", [1, 3])], 0)
    links, bridges, rail = row_routes([END, ("N", "A"), ("B", "C"), ("N", "D"), END], "VSS")
    assert (links, bridges, rail) == ([], [(0, "N", [1, 3])], 1)
    links, _, _ = row_routes([END, ("A", "N"), ("B", "N"), END], "VSS")
    assert links == [(1, [1, 2])]


def test_row_needs_every_port():
    drawing = Drawing(sky130, "row")
    with pytest.raises(ValueError, match="no piece of the row reaches the port OUT"):
        draw_row(drawing, "xhigh", 0.69, 2.0, [END, ("A", "B"), END], "VSS", ("A", "OUT"))


# ---- second opinion: ngspice on the kit models -------------------------------
def test_ratio_in_ngspice(tmp_path):
    cell = PolyDivider(name="div_sim").subckt(sky130)
    body = ["X1 top tap bot 0 div_sim", "VTOP top 0 2.0", "VBOT bot 0 1.0"]
    control = ["op",
               "let ratio = (v(tap) - v(bot)) / (v(top) - v(bot))",
               "let ohms = (v(top) - v(bot)) / -i(vtop)",
               "print ratio", "print ohms"]
    stdout = simulate(tmp_path, "divider ratio and total", cell.text(), body, control)
    assert printed(stdout, "ratio") == pytest.approx(1 / 8, rel=RATIO_TOLERANCE)
    assert printed(stdout, "ohms") == pytest.approx(800e3, rel=TOTAL_TOLERANCE)
