# ---------------------------------------------------------------------------
# test_assembly.py: parts placed round a channel, risers and tracks
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from cluster_clamp.blocks.assembly import RISER_PITCH, Pin, Placed, import_part, pack, riser_positions
from cluster_clamp.build import build
from cluster_clamp.geometry.drawing import Box, Drawing
from cluster_clamp.kits import sky130
from cluster_clamp.primitives.mim_cap import MimCap

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
PORTS = {"FB", "IN", "VCLAMP", "VBC", "VDD", "VSS", "GSEL1", "GSEL0"}
INNER = {"R2M", "CHA", "DTOP", "TAP"}


def placed(name, *reaches, x=0.0):
    pins = [Pin(f"P{index}", f"N{index}", "met2", (low + high) / 2, 0.0, (low, high)) for index, (low, high) in enumerate(reaches)]
    return Placed(name, None, Box(0, 0, 1, 1), pins, [], "upper", x=x)


# ---- risers ----------------------------------------------------------------------
def test_risers_keep_their_pitch():
    xs = riser_positions([placed("A", (0.0, 5.0), (0.0, 5.0)), placed("B", (0.0, 0.0), x=1.0)], 0.005)
    values = sorted(xs.values())
    assert all(b - a >= RISER_PITCH - 1e-9 for a, b in zip(values, values[1:]))
    assert xs[("B", "P0")] == 1.0


def test_risers_with_no_room_fail():
    # two pins fixed at one point each: exactly the pitch apart fits, just under does not
    assert riser_positions([placed("A", (0.0, 0.0), (RISER_PITCH, RISER_PITCH))], 0.005)
    with pytest.raises(ValueError, match="no room"):
        riser_positions([placed("A", (0.0, 0.0), (RISER_PITCH - 0.005, RISER_PITCH - 0.005))], 0.005)
    with pytest.raises(ValueError, match="no room"):
        riser_positions([placed("A", (RISER_PITCH - 0.005, RISER_PITCH - 0.005), (0.0, 0.0))], 0.005)


# ---- tracks ----------------------------------------------------------------------
def test_tracks_share_a_row_only_with_room():
    assert pack({"P": (0.0, 1.0), "Q": (1.3, 2.0)}) == ({"P": 0, "Q": 0}, 1)
    assert pack({"P": (0.0, 1.0), "Q": (1.295, 2.0)}) == ({"P": 0, "Q": 1}, 2)
    assert pack({"Q": (1.295, 2.0), "P": (0.0, 1.0)}) == ({"P": 0, "Q": 1}, 2)


# ---- parts -----------------------------------------------------------------------
def test_part_without_a_pin_label_fails():
    top = Drawing(sky130, "top")

    class Unlabelled(MimCap):
        def draw(self, kit):
            drawing, guards = super().draw(kit)
            layer = drawing.layout.layer(*kit.LAYERS["met4.label"])
            drawing.cell.shapes(layer).clear()
            return drawing, guards

    with pytest.raises(ValueError, match="labels no pin for T"):
        import_part(top, "CF", Unlabelled(40e-15, name="cf"), {"T": "IN", "B": "X"}, "lower")


def test_pin_on_a_metal_without_a_riser_fails():
    top = Drawing(sky130, "top")

    class OnMet1(MimCap):
        def draw(self, kit):
            drawing, guards = super().draw(kit)
            drawing.rect("met1", Box(0.0, 0.0, 1.0, 1.0))
            drawing.label("met1", "B", 0.5, 0.5)
            return drawing, guards

    with pytest.raises(ValueError, match="labels B on met1"):
        import_part(top, "CF", OnMet1(40e-15, name="cf"), {"T": "IN", "B": "X"}, "lower")


def test_feedback_chain_labels(tmp_path):
    build(DESIGN, "sky130", tmp_path, ["feedback_chain"])
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "feedback_chain.gds"))
    top = layout.top_cell()
    names = set()
    for number, datatype in (sky130.LAYERS[label] for label in sky130.LABELS.values()):
        shapes = top.begin_shapes_rec(layout.layer(number, datatype))
        while not shapes.at_end():
            if shapes.shape().is_text():
                names.add(shapes.shape().text_string)
            shapes.next()
    assert PORTS | INNER <= names
    strays = {name for name in names - PORTS - INNER if "_" not in name}
    assert strays == set(), "labels of part ports left in the block: " + ", ".join(sorted(strays))
