# ---------------------------------------------------------------------------
# test_poly_resistor.py: resistor pieces agree between SPICE and GDS
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import types
from pathlib import Path

import klayout.db as db
import pytest

from cluster_clamp.kits import sky130
from cluster_clamp.netlist import write
from cluster_clamp.primitives.poly_resistor import MIN_LENGTH, PolyResistor, piece_resistance

TOLERANCE = 0.005

CASES = [
    # value    kind     width  pieces  length
    (100e3,    "xhigh", 0.69,  2,      15.85),
    (700e3,    "xhigh", 0.69,  12,     18.49),
    (4e3,      "xhigh", 0.69,  1,      1.27),
    (50e3,     "high",  0.69,  6,      16.55),
]


# ---- readers ---------------------------------------------------------------
def devices(cell):
    """[(nets, model, L)] from the subcircuit's device lines."""
    found = []
    for line in cell.text().splitlines():
        if line.startswith("X"):
            words = line.split()
            found.append((words[1:4], words[4], float(words[5].removeprefix("L="))))
    return found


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
    found = devices(resistor.subckt(sky130))
    assert len(found) == count
    assert all(model == resistor.model for _, model, _ in found)
    assert sum(size for _, _, size in found) == pytest.approx(count * length, abs=1e-6)
    assert all(size <= resistor.max_segment for _, _, size in found)
    # The length lands on the grid, which moves each piece by up to half a grid step.
    slope = piece_resistance(kind, width, 1.0) - piece_resistance(kind, width, 0.0)
    assert abs(resistor.resistance() - value) <= count * slope * sky130.GRID / 2


def test_pieces_in_series():
    cell = PolyResistor(700e3).subckt(sky130)
    assert cell.ports == ["A", "B", "VSS"]
    chain = [nets for nets, _, _ in devices(cell)]
    assert chain[0][0] == "A" and chain[-1][1] == "B"
    for first, second in zip(chain, chain[1:]):
        assert first[1] == second[0]
    assert all(nets[2] == "VSS" for nets in chain)


def test_model_names():
    assert PolyResistor().model == "sky130_fd_pr__res_xhigh_po_0p69"
    assert PolyResistor(10e3, "high", 0.35).model == "sky130_fd_pr__res_high_po_0p35"
    assert PolyResistor(10e3, "xhigh", 5.73).model == "sky130_fd_pr__res_xhigh_po_5p73"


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
def test_kind():
    with pytest.raises(ValueError, match="kind"):
        PolyResistor(kind="low")
    PolyResistor(kind="high")


def test_width():
    for width in (0.345, 0.355, 0.70, 1.0):
        with pytest.raises(ValueError, match="width"):
            PolyResistor(width=width)
    PolyResistor(width=0.35)


def test_value():
    for value in (0.0, -1.0):
        with pytest.raises(ValueError, match="positive"):
            PolyResistor(value)
    smallest = piece_resistance("xhigh", 0.69, MIN_LENGTH)
    with pytest.raises(ValueError, match="too small for one segment"):
        PolyResistor(smallest - 1)
    count, length = PolyResistor(smallest + 1).pieces()
    assert (count, length) == (1, MIN_LENGTH)


def test_segment_limit():
    with pytest.raises(ValueError, match="segment limit"):
        PolyResistor(max_segment=MIN_LENGTH - sky130.GRID)
    with pytest.raises(ValueError, match="no number of pieces"):
        PolyResistor(10e3, max_segment=MIN_LENGTH)
    assert PolyResistor(10e3, max_segment=2 * MIN_LENGTH).pieces() == (4, 0.795)


def test_other_kit():
    with pytest.raises(ValueError, match="SKY130"):
        PolyResistor().subckt(types.SimpleNamespace(NAME="ihp-sg13g2"))


# ---- second opinion: ngspice on the kit models -------------------------------
@pytest.mark.parametrize("value, kind", [(100e3, "xhigh"), (50e3, "high")])
def test_value_in_ngspice(tmp_path, value, kind):
    cell = PolyResistor(value=value, kind=kind, name="r_sim")
    write(cell.subckt(sky130), tmp_path / "r_sim.spice", "r_sim")
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    (tmp_path / "deck.sp").write_text(
        "* resistance of the drawn value\n"
        f".lib {library} tt\n.include r_sim.spice\n"
        "X1 a 0 0 r_sim\nI1 0 a 1u\n"
        ".control\nset num_threads=1\nop\nprint v(a)/1u\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"v\(a\)/1u\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    assert float(found[1]) == pytest.approx(value, rel=0.02)
