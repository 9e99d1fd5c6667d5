# ---------------------------------------------------------------------------
# test_pseudo_resistor.py: device sizes agree between SPICE and GDS
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import klayout.db as db
import pytest

from cluster_clamp.build import build
from cluster_clamp.geometry.mos import check_size
from cluster_clamp.kits import sky130
from cluster_clamp.primitives.pseudo_resistor import PseudoResistor
from spice_lines import devices

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
FINGERS = ROOT / "tests" / "cases" / "chain_fingers.toml"

KINDS = {"PA": "pfet", "PB": "pfet", "MCS": "nfet", "MBI": "nfet", "M1": "nfet"}
TOLERANCE = 0.001

BUILDS = [
    ("clamp", DESIGN, "guard_ring"),
    ("clamp", DESIGN, "pseudo_resistor"),
    ("fingers", FINGERS, "pseudo_resistor"),
]


# ---- readers ---------------------------------------------------------------
def gds_gates(path, guards_path):
    """{device name: [gate boxes in um]} from poly over diff inside each device area."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS["diff"])))
    gates = [polygon.bbox().to_dtype(layout.dbu) for polygon in (poly & diff).merged().each()]
    found = {}
    for guard in json.loads(guards_path.read_text())["guards"]:
        if guard["what"] in KINDS:
            area = db.DBox(*guard["area"])
            found[guard["what"]] = [gate for gate in gates if area.contains(gate.p1) and area.contains(gate.p2)]
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    outs = {}
    for label, description, cell in BUILDS:
        out = tmp_path_factory.mktemp(f"{label}_{cell}")
        build(description, "sky130", out, [cell])
        outs[(label, cell)] = out
    return outs


# ---- netlist against layout --------------------------------------------------
@pytest.mark.parametrize("label, description, cell", BUILDS)
def test_netlist_matches_layout(built, label, description, cell):
    out = built[(label, cell)]
    listed = devices((out / "spice" / f"{cell}.spice").read_text())
    gates = gds_gates(out / "gds" / f"{cell}.gds", out / "guards" / f"{cell}.json")
    assert set(listed) == set(gates) and listed

    for name, (nets, model, params) in listed.items():
        assert len(nets) == 4
        assert model == sky130.MODELS[KINDS[name]]
        boxes = gates[name]
        assert len(boxes) == params["nf"], name
        for box in boxes:
            assert abs(box.width() - params["L"]) < TOLERANCE, name
        assert abs(sum(box.height() for box in boxes) - params["W"]) < TOLERANCE, name


def test_fingers_case_draws_two_fingers(built):
    listed = devices((built[("fingers", "pseudo_resistor")] / "spice" / "pseudo_resistor.spice").read_text())
    for name in ("PA", "PB"):
        params = listed[name][2]
        assert (params["W"], params["L"], params["nf"]) == (4.0, 2.0, 2.0)


# ---- sizes -----------------------------------------------------------------
def test_default_chain_area():
    for mos in PseudoResistor().devices()[:2]:
        assert mos.name in ("PA", "PB")
        assert mos.w * mos.l >= 4.0


def test_length_limit():
    step = sky130.GRID
    with pytest.raises(ValueError, match="minimum"):
        check_size(sky130, 1.0, round(sky130.MIN_LENGTH - step, 6), 1)
    check_size(sky130, 1.0, sky130.MIN_LENGTH, 1)


def test_finger_width_limit():
    with pytest.raises(ValueError, match="finger width"):
        check_size(sky130, 0.415, 1.0, 1)
    with pytest.raises(ValueError, match="finger width"):
        check_size(sky130, 0.83, 1.0, 2)
    check_size(sky130, 0.42, 1.0, 1)
    check_size(sky130, 0.84, 1.0, 2)


def test_fingers_and_grid():
    with pytest.raises(ValueError, match="fingers"):
        check_size(sky130, 1.0, 1.0, 0)
    with pytest.raises(ValueError, match="grid"):
        check_size(sky130, 1.003, 1.0, 1)
