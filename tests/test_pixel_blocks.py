# ---------------------------------------------------------------------------
# test_pixel_blocks.py: op-amp, gain bias and pixel netlists, in ngspice
# ---------------------------------------------------------------------------
import dataclasses
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from cluster_clamp import description
from cluster_clamp.build import build
from cluster_clamp.kits import sky130
from cluster_clamp.sizing import spice
from spice_lines import devices

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
BLOCKS = ("opamp", "gain_bias", "clamp_pixel")
NFET, PFET = sky130.MODELS["nfet"], sky130.MODELS["pfet"]


def fingers(name, count, model, nets):
    return {f"{name}_{k}": (nets, model) for k in range(1, count + 1)}


# Instances and devices of each block: name -> (nets, subcircuit or model).
CIRCUITS = {
    "opamp": {
        "PAIR": (("M", "X", "INN", "INP", "CS", "CS", "VDD", "VSS"), "opamp_pair"),
        "LOAD": (("M", "X", "VDD", "VSS"), "opamp_load"),
        "BIAS": (("VBN", "CS", "DRV", "VSS"), "opamp_tail"),
        "CPS":  (("X", "Z"), "mim_cps"),
        "RPS":  (("Z", "DRV", "VSS"), "poly_resistor_rps"),
        "RPH":  (("DRV", "OUT", "VSS"), "poly_resistor_rph"),
        **fingers("M4", 4, PFET, ("DRV", "X", "VDD", "VDD")),
    },
    "clamp_pixel": {
        "OA":    (("IN", "VCLAMP", "DRV", "OUT", "VBN", "VDD", "VSS"), "opamp"),
        "NET":   (("FB", "IN", "VCLAMP", "VBC", "VDD", "VSS", "GSEL1", "GSEL0"), "feedback_chain"),
        "MNROW": (("COL", "ROW", "OUT", "VSS"), NFET),
        "MPROW": (("COL", "ROWB", "OUT", "VDD"), PFET),
    },
    "gain_bias": {
        **{f"REP{k}": (("IREF_PR", "VCLAMP", "VBC", "VDD", "VSS"), "pseudo_resistor_chain") for k in range(1, 5)},
        "RDV1": (("DS1", "VCLAMP", "VSS"), "poly_resistor_25k"),
        "RDV2": (("DS2", "DS1", "VSS"), "poly_resistor_25k"),
        "RDV3": (("DS3", "DS2", "VSS"), "poly_resistor_25k"),
        "RDV4": (("DS4", "DS3", "VSS"), "poly_resistor_25k"),
        "RDV5": (("DV125", "DS4", "VSS"), "poly_resistor_25k"),
        "RDV6": (("DS6", "DV125", "VSS"), "poly_resistor_25k"),
        "RDV7": (("DS7", "DS6", "VSS"), "poly_resistor_25k"),
        "RDV8": (("IDV", "DS7", "VSS"), "poly_resistor_25k"),
        "CHOLD": (("VBC", "VSS"), "mim_cap_vbc"),
        "MB":  (("VBN", "VBN", "VSS", "VSS"), NFET),
        "MPG1B":   (("G1B", "GSEL1", "VDD", "VDD"), PFET),
        "MNG1B":   (("G1B", "GSEL1", "VSS", "VSS"), NFET),
        "MNT1G":   (("VREF", "GSEL1", "DV125", "VSS"), NFET),
        "MPT1G":   (("VREF", "G1B", "DV125", "VDD"), PFET),
        "MNT200M": (("VREF", "G1B", "IDV", "VSS"), NFET),
        "MPT200M": (("VREF", "GSEL1", "IDV", "VDD"), PFET),
        **fingers("MSA", 4, NFET, ("SA", "IREF_PR", "SCS", "SCS")),
        **fingers("MSB", 4, NFET, ("SB", "VREF", "SCS", "SCS")),
        "MST": (("SCS", "VBN", "VSS", "VSS"), NFET),
        "MLA": (("SA", "SA", "VDD", "VDD"), PFET),
        "MOA": (("VBC", "SA", "VDD", "VDD"), PFET),
        "MLB": (("SB", "SB", "VDD", "VDD"), PFET),
        "MOB": (("NM", "SB", "VDD", "VDD"), PFET),
        "MNM": (("NM", "NM", "VSS", "VSS"), NFET),
        "MNO": (("VBC", "NM", "VSS", "VSS"), NFET),
    },
}
PORTS = {
    "opamp":       ("INN", "INP", "DRV", "OUT", "VBN", "VDD", "VSS"),
    "gain_bias":   ("VCLAMP", "IREF_PR", "IDV", "VBC", "VBN", "GSEL1", "VDD", "VSS"),
    "clamp_pixel": ("IN", "VCLAMP", "FB", "DRV", "OUT", "COL", "ROW", "ROWB", "VBN", "VBC", "GSEL1", "GSEL0", "VDD", "VSS"),
}


def mismatches(text, cell, circuit):
    listed = devices(text, cell)
    found = [f"{cell} holds {name}, which the circuit lacks" for name in sorted(set(listed) - set(circuit))]
    for name, (nets, model) in circuit.items():
        if name not in listed:
            found.append(f"{cell} lacks {name}")
            continue
        drawn_nets, drawn_model, _ = listed[name]
        if drawn_model != model:
            found.append(f"{name} is a {drawn_model}, not a {model}")
        if drawn_nets != nets:
            found.append(f"{name} sits on {' '.join(drawn_nets)}, not {' '.join(nets)}")
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("blocks")
    build(DESIGN, "sky130", out, list(BLOCKS))
    return out


@pytest.fixture(scope="module")
def netlists(built):
    return {name: (built / "spice" / f"{name}.spice").read_text() for name in BLOCKS}


# ---- terminals -------------------------------------------------------------------
@pytest.mark.parametrize("name", BLOCKS)
def test_block_matches_circuit(netlists, name):
    text = netlists[name]
    assert mismatches(text, name, CIRCUITS[name]) == []
    head = next(line.split() for line in text.splitlines() if line.startswith(f".subckt {name} "))
    assert tuple(head[2:]) == PORTS[name]


def test_schematic_only_blocks_write_no_layout(built):
    for name in BLOCKS:
        assert (built / "spice" / f"{name}.spice").is_file()
        assert not (built / "gds" / f"{name}.gds").exists()


def test_crossed_inputs_are_refused(netlists):
    text = netlists["opamp"]
    line = next(line for line in text.splitlines() if line.startswith("XPAIR "))
    crossed = text.replace(line, line.replace("M X INN INP", "M X INP INN"))
    assert mismatches(crossed, "opamp", CIRCUITS["opamp"]) == ["PAIR sits on M X INP INN CS CS VDD VSS, not M X INN INP CS CS VDD VSS"]


def test_servo_of_the_wrong_sense_is_refused(netlists):
    text = netlists["gain_bias"]
    swapped = text.replace("XMOA VBC SA", "XMOA NM SA").replace("XMOB NM SB", "XMOB VBC SB")
    assert mismatches(swapped, "gain_bias", CIRCUITS["gain_bias"]) == [
        "MOA sits on NM SA VDD VDD, not VBC SA VDD VDD", "MOB sits on VBC SB VDD VDD, not NM SB VDD VDD"]


def test_pixel_without_its_row_switch_is_refused(netlists):
    text = "\n".join(line for line in netlists["clamp_pixel"].splitlines() if not line.startswith("XMPROW "))
    assert mismatches(text, "clamp_pixel", CIRCUITS["clamp_pixel"]) == ["clamp_pixel lacks MPROW"]


# ---- sizes from the sizing code ----------------------------------------------------
def test_opamp_cells_take_the_sized_values():
    cells, _ = description.read(DESIGN)
    with open(DESIGN, "rb") as handle:
        sized = tomllib.load(handle)["sized"]["sky130"]
    opamp = cells["opamp"]
    pair, load, tail = (opamp.part(field) for field in ("pair", "load", "bias"))
    assert (pair.w, pair.l) == pytest.approx(tuple(sized["m1"]))
    counts = dict(load.units)
    assert (counts["M3"] * load.unit_w, load.l) == pytest.approx(tuple(sized["m3"]))
    assert (opamp.m4_w, opamp.m4_l) == pytest.approx(tuple(sized["m4"]))
    counts = dict(tail.units)
    assert (counts["M5"] * tail.unit_w, tail.l) == pytest.approx(tuple(sized["m5"]))
    assert (counts["M6"] * tail.unit_w, tail.l) == pytest.approx(tuple(sized["m6"]))
    bias = cells["gain_bias"]
    assert (bias.diode_w, bias.diode_l) == pytest.approx(tuple(sized["mb"]))
    assert opamp.part("rps").resistance(sky130) == pytest.approx(sized["rps"], rel=0.002)
    assert opamp.part("rph").resistance(sky130) == pytest.approx(sized["rph"], rel=0.002)
    assert opamp.part("cps").value == pytest.approx(sized["cps"], rel=1e-9)
    assert opamp.part("cps").capacitance(sky130) == pytest.approx(sized["cps"], rel=0.002)


def test_zero_offset_condition_holds_in_the_cells():
    cells, _ = description.read(DESIGN)
    opamp = cells["opamp"]
    load, tail = opamp.part("load"), opamp.part("bias")
    m3 = dict(load.units)["M3"] * load.unit_w / load.l
    m4 = opamp.m4_w / opamp.m4_l
    m5, m6 = (dict(tail.units)[name] * tail.unit_w / tail.l for name in ("M5", "M6"))
    assert m4 / m3 == pytest.approx(2 * m5 / m6, rel=1e-6)


# ---- bad descriptions ----------------------------------------------------------------
HEAD = 'kits = ["sky130"]\n'


def described(tmp_path, text):
    path = tmp_path / "clamp.toml"
    path.write_text(HEAD + text)
    return path


def test_part_of_the_wrong_kind_is_refused(tmp_path):
    path = described(tmp_path, '[cell.r]\nprimitive = "poly_resistor"\n[cell.a]\nprimitive = "opamp"\npair = "r"\n')
    with pytest.raises(description.DescriptionError, match="pair must name a diff_pair cell, and 'r' is a poly_resistor"):
        description.read(path)


def test_missing_part_is_refused(tmp_path):
    path = described(tmp_path, '[cell.p]\nprimitive = "clamp_pixel"\nopamp = "none"\n')
    with pytest.raises(description.DescriptionError, match="opamp names the cell 'none', which the description lacks"):
        description.read(path)


@pytest.mark.parametrize("change, message", [
    ({"replicas": 0}, "at least one chain"),
    ({"tap_1g": 8}, "inside the string"),
    ({"tap_1g": 0}, "inside the string"),
])
def test_bad_gain_bias_is_refused(change, message):
    cells, _ = description.read(DESIGN)
    broken = dataclasses.replace(cells["gain_bias"], **change)
    with pytest.raises(ValueError, match=message):
        broken.subckt(sky130)


def test_opamp_without_m4_fingers_is_refused():
    cells, _ = description.read(DESIGN)
    broken = dataclasses.replace(cells["opamp"], m4_fingers=0)
    with pytest.raises(ValueError, match="M4 needs"):
        broken.subckt(sky130)


# ---- in ngspice -----------------------------------------------------------------------
def simulate(folder, cells, body, control):
    """Standard output of ngspice in the kit's HSPICE mode at tt, 27 C."""
    sim = spice.simulation("sky130")
    (folder / ".spiceinit").write_text("\n".join(sim.spiceinit) + "\n")
    lines = ["* pixel block test", *sim.library("tt"), ".temp 27", *(f".include {path}" for path in cells), *body,
             ".control", *control, ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-2000:]
    return result.stdout


def values(stdout, name):
    found = [float(value) for value in re.findall(rf"^\"?{re.escape(name)}\s*=\s*([^\s\"]+)", stdout, re.MULTILINE)]
    assert found, f"ngspice printed no {name}:\n" + stdout[-2000:]
    return found


def follower(built, tmp_path, opamp_text=None):
    """The op-amp as a unity follower of VCLAMP 1.0, 1.65 and 2.3 V: the error at each, in mV."""
    path = built / "spice" / "opamp.spice"
    if opamp_text is not None:
        path = tmp_path / "opamp.spice"
        path.write_text(opamp_text)
    body = ["VDD vdd 0 3.3", "VCL vclamp 0 1.65", "IB vdd vbn 1u",
            f"XMB vbn vbn 0 0 {NFET} W=6.35 L=1.5",
            "XOA drv vclamp drv out vbn vdd 0 opamp", "CL out 0 5p"]
    control = ["dc vcl 1.0 2.3 0.65", "let error = (v(drv) - v(vclamp)) * 1e3", "let supply = -i(vdd) * 1e6",
               "echo \"errors = $&error\"", "echo \"supply = $&supply\""]
    stdout = simulate(tmp_path, [path], body, control)
    line = re.search(r"^\"?errors = ([^\"]*)\"?$", stdout, re.MULTILINE)
    assert line, stdout[-2000:]
    return [float(word) for word in line[1].split()], values(stdout, "supply")


def test_opamp_follows_vclamp(built, tmp_path):
    errors, supply = follower(built, tmp_path)
    assert len(errors) == 3
    # A 1 GV/A-class loop needs its systematic offset well under the 10 mV limit.
    assert max(abs(error) for error in errors) < 1.0, errors
    # Tail and second stage: 6 uA and 4 uA from the 1 uA diode.
    assert supply[0] == pytest.approx(10.0, rel=0.1)


def test_opamp_with_crossed_inputs_does_not_follow(built, tmp_path):
    text = (built / "spice" / "opamp.spice").read_text().replace("XPAIR M X INN INP", "XPAIR M X INP INN")
    errors, _ = follower(built, tmp_path, text)
    assert max(abs(error) for error in errors) > 100, errors


def servo(built, tmp_path, gsel1, gain_bias_text=None):
    """The replica's drop above VCLAMP and the chosen tap's, in mV, at VCLAMP 1.0, 1.65 and 2.3 V."""
    path = built / "spice" / "gain_bias.spice"
    if gain_bias_text is not None:
        path = tmp_path / "gain_bias.spice"
        path.write_text(gain_bias_text)
    tap = "xgb.dv125" if gsel1 > 0 else "idv"
    body = ["VDD vdd 0 3.3", "VCL vclamp 0 1.65", f"VG1 gsel1 0 {gsel1}", "IB vdd vbn 1u", "IREF vdd iref 4n",
            "IDV vdd idv 1u", "XGB vclamp iref idv vbc vbn gsel1 vdd 0 gain_bias",
            ".options reltol=1e-5 abstol=1e-15 vntol=1e-8"]
    control = ["dc vcl 1.0 2.3 0.65", "let drop = (v(iref) - v(vclamp)) * 1e3", "echo \"drops = $&drop\"",
               f"let tap = (v({tap}) - v(vclamp)) * 1e3", "echo \"taps = $&tap\""]
    stdout = simulate(tmp_path, [path], body, control)
    found = []
    for name in ("drops", "taps"):
        line = re.search(rf"^\"?{name} = ([^\"]*)\"?$", stdout, re.MULTILINE)
        assert line, stdout[-2000:]
        found.append([float(word) for word in line[1].split()])
    return found


@pytest.mark.parametrize("gsel1, target", [(3.3, 125.0), (0.0, 200.0)])
def test_servo_holds_the_replica_on_its_tap(built, tmp_path, gsel1, target):
    drops, taps = servo(built, tmp_path, gsel1)
    assert len(drops) == len(taps) == 3
    # The servo's own systematic offset, with no mismatch: the output
    # mirrors' drains sit away from their diodes' (0.8 mV seen).
    assert drops == pytest.approx(taps, abs=1.0)
    # 1 uA from IDV through 25 kOhm units, which the poly's voltage
    # coefficient moves a little with VCLAMP.
    assert taps == pytest.approx([target] * 3, rel=0.01)
    assert max(taps) - min(taps) < 0.01 * target


def test_servo_of_the_wrong_sense_runs_away(built, tmp_path):
    text = (built / "spice" / "gain_bias.spice").read_text()
    swapped = text.replace("XMOA VBC SA", "XMOA NM SA").replace("XMOB NM SB", "XMOB VBC SB")
    drops, taps = servo(built, tmp_path, 3.3, swapped)
    assert max(abs(drop - tap) for drop, tap in zip(drops, taps)) > 20, drops


def test_mirror_without_diode_needs_two_outputs():
    from cluster_clamp.primitives.current_mirror import CurrentMirror

    alone = CurrentMirror(kind="nfet", units=(("M6", 6),), diode=False, name="tail")
    with pytest.raises(ValueError, match="tail: a mirror needs at least two outputs"):
        alone.ports
    pair = CurrentMirror(kind="nfet", units=(("M6", 6), ("M5", 4)), diode=False, name="tail")
    assert pair.ports == ("G", "D6", "D5", "VSS")
