# ---------------------------------------------------------------------------
# test_netlist.py: subcircuit text, instance checks and hierarchy
# ---------------------------------------------------------------------------
import pytest

from cluster_clamp.netlist import Instance, Subckt, write

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def inverter():
    cell = Subckt("inverter", ["IN", "OUT", "VDD", "VSS"])
    cell.device("MP", PFET, ["OUT", "IN", "VDD", "VDD"], W=2.0, L=0.5, nf=1)
    cell.device("MN", NFET, ["OUT", "IN", "VSS", "VSS"], W=1.0, L=0.5, nf=1)
    return cell


def test_subckt_text(tmp_path):
    path = write(inverter(), tmp_path / "inverter.spice", "inverter for sky130")
    lines = path.read_text().splitlines()
    assert lines[0] == "* inverter for sky130"
    body = [line for line in lines if line and not line.startswith("*")]
    assert body == [
        ".subckt inverter IN OUT VDD VSS",
        f"XMP OUT IN VDD VDD {PFET} W=2 L=0.5 nf=1",
        f"XMN OUT IN VSS VSS {NFET} W=1 L=0.5 nf=1",
        ".ends inverter",
    ]


@pytest.mark.parametrize("key", ["m", "M"])
def test_own_instance_refuses_multiplier(key):
    top = Subckt("top", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(ValueError, match="m="):
        top.instance("I1", inverter(), ["A", "Y", "VDD", "VSS"], **{key: 2})
    with pytest.raises(ValueError):
        Instance("I1", inverter(), ["A", "Y", "VDD", "VSS"], {key: 2})


def test_instance_net_count():
    top = Subckt("top", ["A", "Y", "VDD", "VSS"])
    with pytest.raises(ValueError, match="3 nets"):
        top.instance("I1", inverter(), ["A", "Y", "VDD"])


def test_duplicate_name():
    cell = inverter()
    with pytest.raises(ValueError, match="MN"):
        cell.device("MN", NFET, ["A", "B", "C", "D"], W=1.0, L=0.5, nf=1)
    top = Subckt("top", ["A", "Y", "VDD", "VSS"])
    top.instance("I1", cell, ["A", "Y", "VDD", "VSS"])
    with pytest.raises(ValueError, match="I1"):
        top.instance("I1", cell, ["Y", "A", "VDD", "VSS"])


def test_cells_once_lowest_first(tmp_path):
    leaf = inverter()
    buffer = Subckt("buffer", ["A", "Y", "VDD", "VSS"])
    buffer.instance("I1", leaf, ["A", "N", "VDD", "VSS"])
    buffer.instance("I2", leaf, ["N", "Y", "VDD", "VSS"])
    top = Subckt("top", ["A", "Y", "VDD", "VSS"])
    top.instance("B1", buffer, ["A", "N", "VDD", "VSS"])
    top.instance("B2", buffer, ["N", "Y", "VDD", "VSS"])
    assert [cell.name for cell in top.cells()] == ["inverter", "buffer", "top"]

    text = write(top, tmp_path / "top.spice", "top").read_text()
    assert text.count(".subckt inverter ") == 1 and text.count(".subckt buffer ") == 1
    assert text.index(".subckt inverter") < text.index(".subckt buffer") < text.index(".subckt top")
