# ---------------------------------------------------------------------------
# tests/test_wells.py: well areas, perimeters and the perimeter diodes
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from cluster_clamp.build import build
from cluster_clamp.extract.wells import (DIODE_FILES, Sidewall, WellError, deck_name, main, measure,
                                         read_netlist, sidewall, write)
from cluster_clamp.geometry import Box, Drawing
from cluster_clamp.kits import load
from ngspice_deck import printed, simulate

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "designs" / "clamp.toml"
CASES = ROOT / "tests" / "cases"
KIT = load("sky130")
NWELL = sidewall("sky130", "nwell")
POCKET = sidewall("sky130", "pocket")
TOLERANCE = 0.02


# ---- hand-drawn cells -------------------------------------------------------------
def drawn(tmp_path, name, shapes):
    """A GDS of (layer, Box) rectangles."""
    drawing = Drawing(KIT, name)
    for layer, box in shapes:
        drawing.rect(layer, box)
    return drawing.write(tmp_path / f"{name}.gds")


def guard(what, kind, net, area):
    return {"what": what, "kind": kind, "net": net, "area": list(area)}


def guards_file(tmp_path, cell, guards, name="guards.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"cell": cell, "kit": "sky130", "guards": guards}))
    return path


def pocket_shapes(hole=Box(6, 4, 14, 10), dnwell=Box(0, 0, 20, 14)):
    """A deep n-well under an n-well ring round one hole."""
    outer = dnwell.grown(0.4)
    return [("dnwell", dnwell),
            ("nwell", Box(outer.left, outer.bottom, outer.right, hole.bottom)),
            ("nwell", Box(outer.left, hole.top, outer.right, outer.top)),
            ("nwell", Box(outer.left, hole.bottom, hole.left, hole.top)),
            ("nwell", Box(hole.right, hole.bottom, outer.right, hole.top))]


def probe(tmp_path):
    """A 10 x 5 um n-well on W and an 8 x 6 um pocket on G, 40 um apart."""
    shapes = [("nwell", Box(-40, 0, -30, 5))] + pocket_shapes()
    gds = drawn(tmp_path, "wells_probe", shapes)
    guards = [guard("W", "ntap", "W", (-38, 1, -32, 4)), guard("G", "ptap", "G", (7, 5, 13, 9)),
              guard("G well", "ntap", "VDD", (6, 4, 14, 10)), guard("cell", "ptap", "VSS", (-42, -2, 22, 16))]
    return gds, guards_file(tmp_path, "wells_probe", guards)


def measured(tmp_path, name, shapes, guards):
    return [(well.kind, well.net, well.area, well.perimeter) for well in measure(KIT, drawn(tmp_path, name, shapes), guards)]


# ---- areas and perimeters ---------------------------------------------------------
def test_rectangle(tmp_path):
    found = measured(tmp_path, "rectangle", [("nwell", Box(0, 0, 10, 5))], [guard("W", "ntap", "W", (1, 1, 9, 4))])
    assert found == [("nwell", "W", 50.0, 30.0)]


def test_l_shape_from_two_overlapping_rectangles(tmp_path):
    shapes = [("nwell", Box(0, 0, 10, 4)), ("nwell", Box(0, 0, 4, 10))]
    found = measured(tmp_path, "l_shape", shapes, [guard("W", "ntap", "W", (1, 1, 3, 9))])
    assert found == [("nwell", "W", 64.0, 40.0)]


def test_pocket(tmp_path):
    found = measured(tmp_path, "pocket", pocket_shapes(), [guard("G", "ptap", "G", (7, 5, 13, 9))])
    assert found == [("pocket", "G", 48.0, 28.0)]


def test_two_wells_on_one_net_add_up(tmp_path):
    shapes = [("nwell", Box(0, 0, 10, 5)), ("nwell", Box(20, 0, 24, 4))]
    guards = [guard("W1", "ntap", "W", (1, 1, 9, 4)), guard("W2", "ntap", "W", (21, 1, 23, 3))]
    assert measured(tmp_path, "two_wells", shapes, guards) == [("nwell", "W", 66.0, 46.0)]


def test_supply_and_substrate_guards_are_left_out(tmp_path):
    shapes = [("nwell", Box(0, 0, 10, 5))] + pocket_shapes(Box(26, 4, 34, 10), Box(20, 0, 40, 14))
    guards = [guard("well", "ntap", "VDD", (1, 1, 9, 4)), guard("sink", "ptap", "VSS", (27, 5, 33, 9)),
              guard("tie", "ptap", "X", (-9, -9, -5, -5))]
    assert measured(tmp_path, "supplies", shapes, guards) == []


def test_guard_flush_with_the_well_edge(tmp_path):
    found = measured(tmp_path, "flush", [("nwell", Box(0, 0, 10, 5))], [guard("W", "ntap", "W", (0, 0, 10, 5))])
    assert found == [("nwell", "W", 50.0, 30.0)]


# ---- refused layouts --------------------------------------------------------------
REFUSED = [
    ("guard_one_grid_past_the_edge", [("nwell", Box(0, 0, 10, 5))],
     [guard("W", "ntap", "W", (0, 0, 10.005, 5))], "no n-well holds its area"),
    ("no_well", [("nwell", Box(0, 0, 10, 5))],
     [guard("W", "ntap", "W", (20, 1, 22, 3))], "no n-well holds its area"),
    ("no_pocket", pocket_shapes(),
     [guard("G", "ptap", "G", (1, 1, 3, 3))], "no pocket holds its area"),
    ("shared_well", [("nwell", Box(0, 0, 10, 5))],
     [guard("W1", "ntap", "W1", (1, 1, 4, 4)), guard("W2", "ntap", "W2", (6, 1, 9, 4))], "share one n-well"),
    ("shared_well_with_a_supply", [("nwell", Box(0, 0, 10, 5))],
     [guard("W1", "ntap", "W1", (1, 1, 4, 4)), guard("W2", "ntap", "VDD", (6, 1, 9, 4))], "share one n-well"),
    ("shared_pocket", pocket_shapes(),
     [guard("G1", "ptap", "G1", (7, 5, 9, 9)), guard("G2", "ptap", "G2", (11, 5, 13, 9))], "share one pocket"),
    ("well_on_deep_well", [("nwell", Box(0, 0, 10, 5)), ("dnwell", Box(5, 0, 10, 5))],
     [guard("W", "ntap", "W", (1, 1, 9, 4))], "lies on deep n-well"),
    ("open_pocket", pocket_shapes()[:-1],
     [guard("G", "ptap", "G", (7, 5, 13, 9))], "not isolated"),
    ("both_kinds_on_one_net", [("nwell", Box(-20, 0, -10, 5))] + pocket_shapes(),
     [guard("W", "ntap", "X", (-19, 1, -11, 4)), guard("G", "ptap", "X", (7, 5, 13, 9))], "both an n-well and a pocket"),
]


@pytest.mark.parametrize("name, shapes, guards, message", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused(tmp_path, name, shapes, guards, message):
    with pytest.raises(WellError, match=message):
        measure(KIT, drawn(tmp_path, name, shapes), guards)


# ---- names in the deck -----------------------------------------------------------
@pytest.fixture(scope="module")
def nested():
    return read_netlist(CASES / "wells_nested.spice")


@pytest.mark.parametrize("net, ports, node", [
    ("T", {}, "xdut.t"),
    ("MID_M", {}, "xdut.xmid.m"),
    ("MID_L1_N", {}, "xdut.xmid.xl1.n"),
    ("L3_N", {}, "xdut.xl3.n"),
    ("IN", {}, "in"),
    ("IN", {"IN": "vin"}, "vin"),
])
def test_names(nested, net, ports, node):
    assert deck_name(net, "wells_top", nested, "xdut", ports) == node


@pytest.mark.parametrize("net, message", [
    ("MID_A", "is port A of XMID"),
    ("NOPE", "is not a net of wells_top"),
    ("MID_NOPE", "is not a net of wells_top"),
    ("M1_N", "is not a net of wells_top"),
])
def test_names_refused(nested, net, message):
    with pytest.raises(WellError, match=message):
        deck_name(net, "wells_top", nested, "xdut", {})


@pytest.mark.parametrize("case, message", [("wells_cut.spice", "an instance needs nets and a cell"),
                                           ("wells_stray.spice", "cannot read")])
def test_garbled_netlists(case, message):
    with pytest.raises(WellError, match=message):
        read_netlist(CASES / case)


@pytest.fixture(scope="module")
def chain_build(tmp_path_factory):
    out = tmp_path_factory.mktemp("wells_build")
    build(DESCRIPTION, "sky130", out, ["pseudo_resistor_chain", "feedback_chain"])
    return out


def written(out, cell, folder, **options):
    return write(KIT, out / "gds" / f"{cell}.gds", out / "guards" / f"{cell}.json", out / "spice" / f"{cell}.spice",
                 folder / f"{cell}.spice", **options)


def test_feedback_chain_wells(chain_build, tmp_path):
    found = {well.net: (well, node) for well, node in written(chain_build, "feedback_chain", tmp_path)}
    assert [found[net][1] for net in ["CHA", "CH_N1", "CH_N7", "IN", "CH_G1", "CH_G8"]] == [
        "xdut.cha", "xdut.xch.n1", "xdut.xch.n7", "in", "xdut.xch.g1", "xdut.xch.g8"]
    inner = {(found[f"CH_N{k}"][0].area, found[f"CH_N{k}"][0].perimeter) for k in range(1, 8)}
    pockets = {(found[f"CH_G{k}"][0].area, found[f"CH_G{k}"][0].perimeter) for k in range(1, 9)}
    assert len(found) == 17 and len(inner) == 1 and len(pockets) == 1
    assert all(found[net][0].kind == "nwell" for net in ["CHA", "IN"] + [f"CH_N{k}" for k in range(1, 8)])

    moved = {well.net: node for well, node in written(chain_build, "feedback_chain", tmp_path, ports={"IN": "inf"})}
    assert moved["IN"] == "inf"


def test_chain_alone_wells(chain_build, tmp_path):
    nodes = {well.net: node for well, node in written(chain_build, "pseudo_resistor_chain", tmp_path)}
    assert [nodes[net] for net in ["A", "N1", "B", "G1"]] == ["a", "xdut.n1", "b", "xdut.g1"]


def test_feedback_chain_nodes_exist_in_ngspice(chain_build, tmp_path):
    """Every node of the include is a node of the schematic deck, not a new one."""
    written(chain_build, "feedback_chain", tmp_path)
    text = (tmp_path / "feedback_chain.spice").read_text()
    nodes = {word for line in text.splitlines() if line.startswith("Xwell_") for word in line.split()[1:3]}
    body = ["VDD vdd 0 3.3", "VCL vclamp 0 1.65", "VBC vbc 0 0.8", "VG1 gsel1 0 0", "VG0 gsel0 0 3.3",
            "VFB fb vclamp 0", "VIN in vclamp 0", "xdut fb in vclamp vbc vdd 0 gsel1 gsel0 feedback_chain"]
    stdout = simulate(tmp_path, "feedback_chain nodes", (chain_build / "spice" / "feedback_chain.spice").read_text(),
                      body, ["op", "display"])
    known = {line.split(":")[0].strip() for line in stdout.splitlines() if ": voltage" in line}
    assert nodes - {"0"} <= known and "xdut.in" not in known


# ---- command line -----------------------------------------------------------------
def run(capsys, *argv):
    code = main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return code, out, err


def test_command_line_writes_the_include(tmp_path, capsys):
    gds, guards = probe(tmp_path)
    out = tmp_path / "wells.spice"
    code, printed_lines, _ = run(capsys, "--kit", "sky130", "--vdd", "vpwr", "-o", out, gds, guards,
                                 CASES / "wells_probe.spice")
    assert code == 0 and "wrote" in printed_lines
    lines = out.read_text().splitlines()
    elements = [line.split() for line in lines if line.startswith("X")]
    assert elements == [["Xwell_w", "0", "xdut.w", "well_sidewall_nwell", "perim={wells*well_w_perim}"],
                        ["Xwell_g", "xdut.g", "vpwr", "well_sidewall_pocket", "perim={wells*well_g_perim}"]]
    assert ".param well_w_area  = 50" in lines and ".param well_g_perim = 28" in lines
    assert not [line for line in lines if line.split() and line.split()[0].lower().startswith(("d", "xd"))]
    assert [line for line in lines if line.startswith(".subckt")] == [
        ".subckt well_sidewall_nwell anode cathode perim=0", ".subckt well_sidewall_pocket anode cathode perim=0"]
    assert "5.822e-16*sw_func_nw_pw_cj" in out.read_text() and "3.743e-16*sw_func_pw_dnw_cj" in out.read_text()


@pytest.mark.parametrize("change, message", [
    ({"kit": "nokit"}, "unknown kit 'nokit'"),
    ({"gds": "missing.gds"}, "no such file"),
    ({"gds": "garbled.gds"}, "not a readable GDS"),
    ({"guards": "missing.json"}, "cannot read"),
    ({"guards": CASES / "wells_garbled.json"}, "not valid JSON"),
    ({"netlist": "missing.spice"}, "cannot read"),
    ({"netlist": CASES / "wells_cut.spice"}, "an instance needs nets and a cell"),
    ({"netlist": CASES / "wells_nested.spice"}, "has no subcircuit wells_probe"),
    ({"port": "NOPE=x"}, "has no port NOPE"),
    ({"pdk": "empty"}, "cannot read the kit's diode models"),
])
def test_command_line_refuses(tmp_path, capsys, monkeypatch, change, message):
    gds, guards = probe(tmp_path)
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    args = {"kit": "sky130", "gds": gds, "guards": guards, "netlist": CASES / "wells_probe.spice", "port": "TW=tw"}
    args.update(change)
    for key in ("gds", "guards", "netlist"):
        args[key] = args[key] if Path(args[key]).is_absolute() else tmp_path / args[key]
    if change.get("pdk"):
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / change["pdk"]))
    out = tmp_path / "wells.spice"
    code, _, err = run(capsys, "--kit", args["kit"], "--port", args["port"], "-o", out,
                       args["gds"], args["guards"], args["netlist"])
    assert code == 2 and err.count("\n") == 1 and err.startswith("error:") and message in err
    assert not out.exists()


def test_command_line_refuses_a_port_without_a_node(tmp_path, capsys):
    gds, guards = probe(tmp_path)
    with pytest.raises(SystemExit) as stop:
        main(["--kit", "sky130", "--port", "IN", "-o", str(tmp_path / "wells.spice"), str(gds), str(guards),
              str(CASES / "wells_probe.spice")])
    assert stop.value.code == 2 and "NAME=NODE" in capsys.readouterr().err


# ---- ngspice second opinion -------------------------------------------------------
def agrees(measured, expected):
    return abs(measured - expected) <= TOLERANCE * expected


def test_agreement_limits():
    assert agrees(1.0199, 1.0) and agrees(0.9801, 1.0)
    assert not agrees(1.0201, 1.0) and not agrees(0.9799, 1.0)
    assert not agrees(2.0, 1.0) and not agrees(0.5, 1.0)


# ---- the kit's sidewall terms ------------------------------------------------------
def test_sidewall_terms_read_from_the_kit():
    assert NWELL == Sidewall("sky130_fd_pr__model__parasitic__diode_pd2nw", 5.822e-16, "sw_func_nw_pw_cj",
                             0.2433, 0.5348, 0.0008, 0.00165, 0.5)
    assert POCKET == Sidewall("sky130_fd_pr__model__parasitic__diode_pw2dn", 3.743e-16, "sw_func_pw_dnw_cj",
                              0.23357, 0.5348, 0.0008, 0.001675, 0.5)


def test_sidewall_by_hand():
    # 582.2 aF/um over 30 um at 1.65 V reverse, 27 C: 17.466 fF / (1 + 1.65/0.5348)^0.2433
    assert NWELL.farads(30.0, 1.65) == pytest.approx(17.466e-15 / 4.0853e0 ** 0.2433, rel=1e-4)
    # 85 C: cjsw grows by 0.0008/K and php falls by 1.65 mV/K from 27 C
    assert NWELL.farads(30.0, 1.65, 85.0) == pytest.approx(17.466e-15 * 1.0464 / (1 + 1.65 / 0.4391) ** 0.2433,
                                                           rel=1e-4)
    assert POCKET.farads(28.0, 0.0) == pytest.approx(10.4804e-15)
    assert NWELL.farads(30.0, 0.0, factor=1.2) == pytest.approx(1.2 * 17.466e-15)


def test_sidewall_is_continuous_at_the_forward_knee():
    knee = NWELL.fcs * NWELL.php
    below, above = NWELL.farads(30.0, -knee + 1e-9), NWELL.farads(30.0, -knee - 1e-9)
    assert above == pytest.approx(below, rel=1e-6) and above > NWELL.farads(30.0, 0.0)


DIODES = (Path(*DIODE_FILES["sky130"][1:]))
MODEL_TEXT = """.subckt  {name} a c mult=1
+ area=1 perim=1
D{name} a c diodeint area = {{area}} pj = {{perim}}
.model diodeint d
+ level = 3
+ tlevc = {tlevc}
+ cjsw = {cjsw}
+ mjsw = {mjsw}
{extra}+ php = 0.5348 ; Units: volt
+ ctp = 0.0008
+ tphp = 0.00165
.ends {name}
"""


def kit_root(tmp_path, text):
    path = tmp_path / "pdk" / "sky130A" / DIODES
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path / "pdk"


def model_text(name=NWELL.model, tlevc="1", cjsw="{5.822e-010*1e-6*sw_func_nw_pw_cj}", mjsw="0.2433", extra=""):
    return MODEL_TEXT.format(name=name, tlevc=tlevc, cjsw=cjsw, mjsw=mjsw, extra=extra)


def test_sidewall_reads_a_written_model(tmp_path):
    found = sidewall("sky130", "nwell", kit_root(tmp_path, model_text(extra="+ fcs = 0.4\n")))
    assert (found.cjsw, found.factor, found.mjsw, found.fcs) == (pytest.approx(5.822e-16), "sw_func_nw_pw_cj", 0.2433, 0.4)


@pytest.mark.parametrize("text, message", [
    (model_text(name="other_diode"), "0 subcircuits"),
    (model_text() + model_text(), "2 subcircuits"),
    (model_text().replace(f".ends {NWELL.model}", ""), "has no .ends"),
    (model_text().replace(".model diodeint d", "* no model line"), "0 .model lines"),
    (model_text(tlevc="2"), "tlevc 2"),
    (model_text(cjsw="5.822e-16"), "cjsw does not read"),
    (model_text(cjsw="{5.822e-010*sw_func_nw_pw_cj}"), "cjsw does not read"),
    (model_text(mjsw="0.2433x"), "mjsw does not read as a number"),
    (model_text(mjsw="1.2"), "out of range"),
    (model_text(extra="+ fcs = 1.0\n"), "out of range"),
    (model_text(extra="+ mjsw = 0.3\n"), "sets mjsw twice"),
    (model_text().replace("+ tphp = 0.00165\n", ""), "sets no tphp"),
])
def test_garbled_kit_models_fail(tmp_path, text, message):
    with pytest.raises(WellError, match=message):
        sidewall("sky130", "nwell", kit_root(tmp_path, text))


def test_kit_models_missing_fail(tmp_path, monkeypatch):
    with pytest.raises(WellError, match="cannot read the kit's diode models"):
        sidewall("sky130", "nwell", tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WellError, match="PDK_ROOT is not set"):
        sidewall("sky130", "nwell")
    with pytest.raises(WellError, match="no junction diodes are known for the kit nokit"):
        sidewall("nokit", "nwell", tmp_path)


# Each well net is driven through its own source. The reference diodes are the
# kit's, with the well's perimeter and an area of 1e-6 um2, so that they hold
# the perimeter part alone.
DECK = [
    ".param wells=1",
    ".include wells.spice",
    "Xdut tw tg wells_probe",
    "VW   tw  0 dc 0 ac 1",
    "VG   tg  0 dc 0 ac 1",
    "VDD  vdd 0 dc 0",
    f"XRW  0  rw  {NWELL.model} area=1e-6 perim={{well_w_perim}}",
    f"XRG  rg vdd {POCKET.model} area=1e-6 perim={{well_g_perim}}",
    "VRW  rw  0 dc 0 ac 1",
    "VRG  rg  0 dc 0 ac 1",
]
LINK = ".subckt wells_link P Q\nV1 P Q 0\n.ends wells_link\n"
SOURCES = {"w": "vw", "g": "vg", "rw": "vrw", "rg": "vrg"}
# (label, temperature in C, reverse bias in V): the pocket's bias is VDD above its net.
CASES_BIASED = [("zero", 27, 0.0), ("biased", 27, 1.65), ("forward", 27, -0.4), ("hot", 85, 1.65)]


def farads(label):
    return [f"let {label}_{name} = -imag(i({source}))/(2*pi*1e6)" for name, source in SOURCES.items()] + [
        f"print {label}_{name}" for name in SOURCES]


def biased(label, temperature, reverse):
    return ([f"set temp = {temperature}", f"alter vw dc = {reverse}", f"alter vrw dc = {reverse}",
             f"alter vdd dc = {reverse}", "op", f"let {label}_dc_w = i(vw)", f"let {label}_dc_g = i(vg)",
             f"print {label}_dc_w {label}_dc_g", "ac lin 1 1e6 1e6", *farads(label)])


@pytest.fixture(scope="module")
def second_opinion(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wells_ngspice")
    gds, guards = probe(folder)
    assert main(["--kit", "sky130", "-o", str(folder / "wells.spice"), str(gds), str(guards),
                 str(CASES / "wells_probe.spice")]) == 0
    control = [line for case in CASES_BIASED for line in biased(*case)]
    control += ["set temp = 27", "alter vw dc = 0", "alter vrw dc = 0", "alter vdd dc = 0"]
    control += ["alterparam wells=0", "reset", "ac lin 1 1e6 1e6", *farads("off")]
    control += ["alterparam wells=2", "reset", "ac lin 1 1e6 1e6", *farads("double")]
    cells = (CASES / "wells_probe.spice").read_text() + LINK
    return simulate(folder, "wells second opinion", cells, DECK, control)


@pytest.mark.parametrize("label, temperature, reverse", CASES_BIASED, ids=[case[0] for case in CASES_BIASED])
def test_include_gives_the_kit_diode_sidewall(second_opinion, label, temperature, reverse):
    for name, sides, perimeter in (("w", NWELL, 30.0), ("g", POCKET, 28.0)):
        expected = sides.farads(perimeter, reverse, temperature)
        assert agrees(printed(second_opinion, f"{label}_{name}"), expected), (name, expected)
        assert agrees(printed(second_opinion, f"{label}_r{name}"), expected), (name, expected)


def test_hand_calculation_against_the_include(second_opinion):
    # n-well of 30 um edge at 1.65 V reverse, 27 C, tt: 582.2 aF/um * 30 um / (1 + 1.65/0.5348)^0.2433
    hand = 582.2e-18 * 30.0 / (1 + 1.65 / 0.5348) ** 0.2433
    assert agrees(printed(second_opinion, "biased_w"), hand)
    assert not agrees(printed(second_opinion, "biased_w"), 2 * hand)
    assert not agrees(printed(second_opinion, "biased_w"), hand / 2)


@pytest.mark.parametrize("label", [case[0] for case in CASES_BIASED])
def test_include_brings_no_dc_current(second_opinion, label):
    """ngspice puts no gmin across the include's capacitors, at any bias."""
    assert printed(second_opinion, f"{label}_dc_w") == 0.0 and printed(second_opinion, f"{label}_dc_g") == 0.0


def test_wells_zero_adds_nothing(second_opinion):
    for name, sides, perimeter in (("w", NWELL, 30.0), ("g", POCKET, 28.0)):
        assert abs(printed(second_opinion, f"off_{name}")) < 1e-3 * sides.farads(perimeter, 0.0)
    assert "gmin" not in second_opinion.lower()


def test_a_factor_of_two_is_caught(second_opinion):
    for name, sides, perimeter in (("w", NWELL, 30.0), ("g", POCKET, 28.0)):
        side = sides.farads(perimeter, 0.0)
        doubled = printed(second_opinion, f"double_{name}")
        assert not agrees(doubled, side) and agrees(doubled, 2 * side)


# ---- why the include holds no kit diode ---------------------------------------------
def test_kit_diode_on_a_strip_loses_kcl_and_the_include_does_not(tmp_path):
    """40 nA into 40 MOhm sits at 1.6 V. The first include's pw2dn, with a 5 nm strip of
    area under its perimeter, ties the node to its junction through rs over that area."""
    body = ["VDD vdd 0 3.3",
            "I1 0 kit 40n", "R1 kit 0 40meg",
            f"XKIT kit vdd {POCKET.model} area={0.005 * 13.82} perim=13.82",
            "I2 0 side 40n", "R2 side 0 40meg",
            "XSIDE side vdd well_sidewall_pocket perim=13.82",
            ".options reltol=1e-6 abstol=1e-17 vntol=1e-9"]
    cells = "\n".join(POCKET.subckt("well_sidewall_pocket")) + "\n"
    stdout = simulate(tmp_path, "kcl at a gate node", cells, body,
                      ["op", "let kit_error = v(kit) - 1.6", "let side_error = v(side) - 1.6",
                       "print kit_error side_error"])
    assert abs(printed(stdout, "kit_error")) > 0.01
    assert abs(printed(stdout, "side_error")) < 1e-9
