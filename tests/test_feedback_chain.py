# ---------------------------------------------------------------------------
# test_feedback_chain.py: feedback network devices and paths at each gain
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

import feedback_check as check
from cluster_clamp import kits, netlist
from cluster_clamp.description import DescriptionError, read
from spice_flat import Element, flatten, subcircuits

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
CASES = ROOT / "tests" / "cases"
KIT = kits.load("sky130")


# ---- the described network -------------------------------------------------------
@pytest.fixture(scope="module")
def network():
    cells, _ = read(DESIGN)
    return cells[check.TOP]


@pytest.fixture(scope="module")
def written(network, tmp_path_factory):
    path = tmp_path_factory.mktemp("feedback") / f"{check.TOP}.spice"
    netlist.write(network.subckt(KIT), path, f"{check.TOP} for {KIT.NAME}")
    return path.read_text()


@pytest.fixture(scope="module")
def flat(written):
    return flatten(written, check.TOP, KIT)


def line_index(lines, name, cell=None):
    """Index of the one line of the device or instance name, in the subcircuit cell if given."""
    inside, found = cell is None, []
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = cell is None or words[1] == cell
        elif inside and words[:1] == [name]:
            found.append(index)
    assert len(found) == 1, f"the netlist holds {len(found)} lines named {name}"
    return found[0]


def edited(text, name, change, cell=None):
    lines = text.splitlines()
    index = line_index(lines, name, cell)
    lines[index] = change(lines[index])
    return "\n".join(lines) + "\n"


def swapped_gates(text, *pairs):
    """The netlist with the gate nets of each pair of transistors exchanged."""
    lines = text.splitlines()
    for first, second in pairs:
        one, other = line_index(lines, first), line_index(lines, second)
        words = lines[one].split(), lines[other].split()
        words[0][2], words[1][2] = words[1][2], words[0][2]
        lines[one], lines[other] = " ".join(words[0]), " ".join(words[1])
    return "\n".join(lines) + "\n"


# T200M's nfet on S2M and T2M's on S200M, then both halves of the two gates.
SWAPS = {
    "nfets": (("XMNT2M", "XMNT200M"),),
    "gates": (("XMNT2M", "XMNT200M"), ("XMPT2M", "XMPT200M")),
}


@pytest.fixture(scope="module")
def simulated(written, flat, tmp_path_factory):
    """Operating points of the built network and of the swapped copies, from one ngspice run."""
    networks = {"built": (written, flat)}
    for label, pairs in SWAPS.items():
        text = swapped_gates(written, *pairs)
        networks[label] = (text, flatten(text, check.TOP, KIT))
    return networks, check.operating_points(tmp_path_factory.mktemp("feedback_op"), networks)


# ---- devices ---------------------------------------------------------------------
def test_ports(written):
    assert subcircuits(written)[check.TOP] == check.PORTS


def test_devices_match_description(network, flat):
    assert check.device_misses(flat, network, KIT) == []


def test_chain_stays_biased(network, flat):
    assert check.bias_misses(flat, network) == []


def test_unbiased_sink_is_reported(network, written):
    text = edited(written, "XMCS2", lambda line: line.replace(" VBC ", " G1 "))
    cells = network.part("chain").cells
    assert check.bias_misses(flatten(text, check.TOP, KIT), network) == [
        f"{network.chain} has {cells - 1} sinks on VBC and VSS and {cells} followers on VDD, not {cells} of each"]


def extra_piece(line):
    return line + "\n" + line.replace("_1 ", "_0 ", 1)


# Netlist edit, and the start of a miss that the device check must report.
DEVICE_FAULTS = {
    "chain sink gone": (lambda text, net: edited(text, "XMCS3", lambda line: ""),
                        lambda net: f"{net.chain} holds {net.part('chain').cells - 1} of {KIT.MODELS['nfet']}"),
    "extra piece":     (lambda text, net: edited(text, f"XR{net.r2m}_1", extra_piece),
                        lambda net: f"the pieces of {net.r2m} together reads"),
    "long tap unit":   (lambda text, net: edited(text, f"XR{net.part('divider').units}_1",
                                                 lambda line: line.replace("L=", "L=1")),
                        lambda net: f"{net.divider} from TAP to VCLAMP reads"),
    "dummy gone":      (lambda text, net: edited(text, "XRD1", lambda line: ""),
                        lambda net: f"{net.divider} holds 1 dummy pieces, not 2"),
    "wide cap":        (lambda text, net: edited(text, "XC1", lambda line: line.replace("W=", "W=1"), net.cf_2m),
                        lambda net: "the capacitance between IN and R2M reads"),
    "switch body":     (lambda text, net: edited(text, "XMNTTAP", lambda line: line.replace(" VSS ", " VDD ")),
                        lambda net: "the TTAP nfet has its gate on GSEL1 and body on VDD, not GSEL1 and VSS"),
    "cap on FB":       (lambda text, net: edited(text, "XCF1G", lambda line: line.replace(" DTOP ", " FB ")),
                        lambda net: "the capacitance between FB and IN reads"),
}


@pytest.mark.parametrize("fault", DEVICE_FAULTS)
def test_device_faults_are_reported(network, written, fault):
    change, message = DEVICE_FAULTS[fault]
    misses = check.device_misses(flatten(change(written, network), check.TOP, KIT), network, KIT)
    assert any(miss.startswith(message(network)) for miss in misses), misses


def test_swapped_gates_fail_the_device_check(network, written):
    misses = check.device_misses(flatten(swapped_gates(written, *SWAPS["nfets"]), check.TOP, KIT), network, KIT)
    assert "the T2M nfet has its gate on XSW.S200M and body on VSS, not S2M and VSS" in misses


# ---- garbled netlists --------------------------------------------------------------
# Garbled text, and the refusal it must meet.
GARBLES = {
    "truncated":     (lambda text: text[:len(text) // 2], r"line \d+|no \.ends|no subcircuit"),
    "net dropped":   (lambda text: edited(text, "XSW", lambda line: line.replace(" TAP ", " ")), "gives 8 nets"),
    "stray line":    (lambda text: text.replace("\n.ends ", "\nR1 FB IN 1k\n.ends ", 1), "not read"),
    "unknown model": (lambda text: text.replace("nfet_g5v0d10v5", "nfet_g5v0d10", 1), "neither a subcircuit"),
    "no size":       (lambda text: edited(text, "XMCS1", lambda line: line.split(" W=")[0]), "positive L, W, nf"),
    "no top":        (lambda text: text.replace(f".subckt {check.TOP} ", ".subckt feedback ", 1), "closes no open"),
    "empty":         (lambda text: "", "no subcircuit feedback_chain"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_netlist_is_refused(written, tmp_path, garble):
    change, message = GARBLES[garble]
    path = tmp_path / "garbled.spice"
    path.write_text(change(written))
    with pytest.raises(ValueError, match=message):
        flatten(path.read_text(), check.TOP, KIT)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(OSError):
        flatten((tmp_path / "absent.spice").read_text(), check.TOP, KIT)


# ---- each gain setting in ngspice -------------------------------------------------
@pytest.mark.parametrize("setting", check.SETTINGS, ids=["00", "01", "10", "11"])
def test_setting(network, simulated, setting):
    networks, points = simulated
    readings = points["built"][setting]
    assert check.setting_misses(setting, networks["built"][1], readings, network) == [], readings


def test_swapped_nfets_report_the_wrong_set(network, simulated):
    networks, points = simulated
    flat = networks["nfets"][1]
    for setting in ((0, 0), (0, 1)):
        misses = check.setting_misses(setting, flat, points["nfets"][setting], network)
        assert "T200M T2M conduct, not " + " ".join(check.CONDUCTING[setting]) in misses, misses
        assert "FB reaches CHA R2M, not " + " ".join(check.PATHS[setting][1]) in misses, misses
    for setting in ((1, 0), (1, 1)):
        assert check.setting_misses(setting, flat, points["nfets"][setting], network) == []


def test_swapped_gates_report_the_wrong_set(network, simulated):
    networks, points = simulated
    flat = networks["gates"][1]
    misses = check.setting_misses((0, 0), flat, points["gates"][(0, 0)], network)
    assert misses[:3] == ["T200M conduct, not T2M", "FB reaches CHA, not R2M", "FB is joined directly to CHA, not R2M"]
    amps = (check.SUPPLY["FB"] - check.SUPPLY["IN"]) / network.part("r2m").value
    assert any(miss.endswith(f"flows from FB, not {amps:.4g} A within 5%") for miss in misses), misses
    misses = check.setting_misses((0, 1), flat, points["gates"][(0, 1)], network)
    assert misses[:2] == ["T2M conduct, not T200M", "FB reaches R2M, not CHA"]


# ---- descriptions that name wrong parts ----------------------------------------------
def test_case_network_resolves():
    cells, _ = read(CASES / "feedback_network.toml")
    network = cells[check.TOP]
    assert {field: network.part(field).name for field in check.FIELDS} == {
        "switches": "gain_switch", "r2m": "poly_resistor_2m", "chain": "pseudo_resistor_chain",
        "divider": "poly_divider", "cf_2m": "mim_cap_1p5", "cf_200m": "mim_cap_40f", "cf_1g": "mim_cap_40f"}


@pytest.mark.parametrize("case, message", [
    ("feedback_missing_part", "divider names the cell 'poly_divider_16', which the description lacks"),
    ("feedback_wrong_primitive", "r2m must name a poly_resistor cell, and 'mim_cap_40f' is a mim_cap"),
    ("feedback_single_cell", "chain must name a pseudo_resistor_chain cell, and 'pseudo_resistor' is a pseudo_resistor"),
])
def test_wrong_part_is_refused(case, message):
    with pytest.raises(DescriptionError, match=message):
        read(CASES / f"{case}.toml")


# ---- limits of the checks ------------------------------------------------------------
def test_gate_levels():
    vdd = 3.3
    assert check.gate_level(vdd / 3 - 0.001, vdd) == "low"
    assert check.gate_level(vdd / 3 + 0.001, vdd) is None
    assert check.gate_level(2 * vdd / 3 - 0.001, vdd) is None
    assert check.gate_level(2 * vdd / 3 + 0.001, vdd) == "high"


def device(name, kind, d, g, s):
    return Element(name, f"sky130_fd_pr__{kind}_g5v0d10v5", (d, g, s, "VSS" if kind == "nfet" else "VDD"), {}, ())


def test_conducting_from_gate_voltages():
    gates = {"T2M":   [device("N1", "nfet", "R2M", "A", "FB"), device("P1", "pfet", "R2M", "B", "FB")],
             "T200M": [device("N2", "nfet", "CHA", "C", "FB"), device("P2", "pfet", "CHA", "D", "FB")]}
    readings = {"A": 3.3, "B": 0.0, "C": 0.0, "D": 3.3}
    assert check.conducting(gates, readings, 3.3) == ({"T2M"}, [])
    assert check.conducting(gates, {**readings, "A": 0.0}, 3.3) == ({"T2M"}, [])
    assert check.conducting(gates, {**readings, "A": 0.0, "B": 3.3}, 3.3) == (set(), [])
    assert check.conducting(gates, {**readings, "D": 0.0}, 3.3) == ({"T2M", "T200M"}, [])
    names, misses = check.conducting(gates, {**readings, "C": 1.65}, 3.3)
    assert names == {"T2M"} and misses == ["the gate of N2 sits at 1.650 V, neither low nor high"]


def test_value_limit():
    wanted = 2e6
    for share in (0.00099, -0.00099):
        assert check.value_misses("R", wanted * (1 + share), wanted, "ohm") == []
    for share in (0.00101, -0.00101):
        assert check.value_misses("R", wanted * (1 + share), wanted, "ohm") != []
    assert check.value_misses("R", None, wanted, "ohm") == ["R reads nothing, not 2e+06 ohm"]


def test_current_limit():
    drive, ohms = 0.05, 2e6
    for share in (1.049, 0.951):
        assert check.current_miss(share * drive / ohms, drive, ohms) is None
    for share in (1.051, 0.949, -1.0):
        assert check.current_miss(share * drive / ohms, drive, ohms) is not None


def test_tap_limit():
    clamp, top = 1.65, 1.7
    step = (top - clamp) / 8
    for share in (1.0099, 0.9901):
        assert check.tap_miss(clamp + share * step, top, clamp, 8) is None
    for share in (1.0101, 0.9899):
        assert check.tap_miss(clamp + share * step, top, clamp, 8) is not None
    assert check.tap_miss(clamp, clamp, clamp, 8) is not None


def test_end_limits():
    readings = {"FB": 1.7, "IN": 1.65, "R2M": 1.7 - 0.0049, "CHA": 1.7 - 0.0251, "DTOP": 1.7 + 0.0251}
    assert check.end_misses(readings, "R2M") == []
    assert check.end_misses({**readings, "R2M": 1.7 - 0.0051}, "R2M") == [
        "R2M sits 5.100 mV from FB although its path is selected"]
    assert check.end_misses({**readings, "CHA": 1.7 - 0.0249}, "R2M") == [
        "CHA sits 24.900 mV from FB although its path is open"]
    assert check.end_misses({**readings, "DTOP": 1.7 + 0.0249}, "R2M") == [
        "DTOP sits 24.900 mV from FB although its path is open"]


def piece(name, a, b, length):
    return Element(name, KIT.resistor_model("xhigh", 0.69), (a, b, "VSS"), {"L": length}, ())


def test_resistance_between():
    one = KIT.resistor_ohms("xhigh", 0.69, 10.0)
    series = [piece("R1", "A", "N", 10.0), piece("R2", "N", "B", 10.0)]
    assert check.between(KIT, series, "A", "B") == pytest.approx(2 * one)
    parallel = [piece("R1", "A", "B", 10.0), piece("R2", "B", "A", 10.0)]
    assert check.between(KIT, parallel, "A", "B") == pytest.approx(one / 2)
    apart = [piece("R1", "A", "N", 10.0), piece("R2", "M", "B", 10.0)]
    assert check.between(KIT, apart, "A", "B") is None
    assert check.between(KIT, series, "A", "C") is None


def test_joined_stops_at_held_nets():
    flat = [piece("R1", "R2M", "IN", 10.0), piece("R2", "IN", "CHA", 10.0)]
    gates = {"T2M": [device("N1", "nfet", "R2M", "S", "FB")]}
    assert check.joined(flat, gates, {"T2M"}) & set(check.PATH_NETS) == {"R2M"}
    assert check.joined(flat, gates, set()) & set(check.PATH_NETS) == set()


def test_unknown_kit_device_is_refused():
    text = ".subckt top A B\nXR1 A B sky130_fd_pr__res_generic_po L=1\n.ends top\n"
    with pytest.raises(ValueError, match="neither a subcircuit nor a kit device"):
        flatten(text, "top", KIT)
