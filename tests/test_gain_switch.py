# ---------------------------------------------------------------------------
# tests/test_gain_switch.py: gain-select gates in ngspice, layout landings
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import klayout.db as db
import pytest

from cluster_clamp.blocks.gain_switch import CONDUCTING, DIVIDER_GATE, GATES, GainSwitch
from cluster_clamp.build import build
from cluster_clamp.geometry.channel import MIN_TRACK, pack
from cluster_clamp.geometry.drawing import Box
from cluster_clamp.geometry.route import TRACK_PITCH, TRACK_WIDTH
from cluster_clamp.geometry.tap import DROP_WIDTH
from cluster_clamp.kits import sky130
from ngspice_deck import printed, simulate
from spice_lines import devices

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
CUT = ROOT / "tests" / "cases" / "gain_switch_cut.spice"
CELL = "gain_switch"
SIGNALS = ("FB", "R2M", "CHA", "DTOP", "TAP")
PORTS = (*SIGNALS, "GSEL1", "GSEL0", "VDD", "VSS")

VDD = 3.3
LEVELS = [0.5, 1.0, 1.65, 2.3, 3.0]
SETTINGS = sorted(CONDUCTING)
STEP = 0.01
ON_LIMIT = 20e3
OFF_LIMIT = 1e9
# The divider's gate is in series with its 800 kOhm, so it must stay under 0.1 %
# of that at every FB level to keep the 1 GV/A gain error from the switch under 0.1 %.
DIVIDER_LIMIT = 800.0

# Each gate is measured from one of its sides (stepped by STEP) into the other
# (held through a 0 V source). Every other port sits at the FB level, so that no
# other gate carries current into the measured port.
PROBES = {
    #  gate     stepped  measured
    "T2M":   ("R2M",   "FB"),
    "T200M": ("CHA",   "FB"),
    "T1G":   ("DTOP",  "FB"),
    "TTAP":  ("TAP",   "CHA"),
}


# ---- measurement ---------------------------------------------------------------
def netlist_text(path):
    """The text of a gain_switch netlist, refused unless it defines the cell with its ports in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    heads = [line.split()[1:] for line in text.splitlines() if line.lower().startswith(".subckt ")]
    if [CELL, *PORTS] not in heads:
        raise ValueError(f"{path} defines no .subckt {CELL} {' '.join(PORTS)}")
    return text


def probe_lines(gate):
    """Two instances of the cell for one gate, stepped and not, each measured through its own source."""
    stepped, measured = PROBES[gate]
    lines = []
    for copy, source in (("step", f"VSTEP_{gate} step_{gate} fb {STEP}"), ("rest", None)):
        nets = {port: "fb" for port in SIGNALS}
        nets.update({"GSEL1": "gsel1", "GSEL0": "gsel0", "VDD": "vdd", "VSS": "0"})
        nets[measured] = f"{copy}_{gate}_meter"
        if source:
            nets[stepped] = f"step_{gate}"
            lines.append(source)
        lines.append(f"VMETER_{copy}_{gate} {copy}_{gate}_meter fb 0")
        lines.append(f"X{copy}_{gate} {' '.join(nets[port] for port in PORTS)} {CELL}")
    return lines


def vector(gate, setting, index):
    return f"g_{gate.lower()}_{setting[0]}{setting[1]}_{index}"


def measure(folder, path):
    """{(GSEL1, GSEL0): {gate: [ohms at each FB level]}} of a netlist at tt and 3.3 V."""
    text = netlist_text(path)
    body = [f"VDD vdd 0 {VDD}", "VGSEL1 gsel1 0 0", "VGSEL0 gsel0 0 0", f"VFB fb 0 {LEVELS[0]}"]
    for gate in PROBES:
        body += probe_lines(gate)
    body.append(".options reltol=1e-5 abstol=1e-15 vntol=1e-8")
    control = []
    for setting in SETTINGS:
        control += [f"alter vgsel1 dc = {VDD * setting[0]}", f"alter vgsel0 dc = {VDD * setting[1]}"]
        for index, level in enumerate(LEVELS):
            control += [f"alter vfb dc = {level}", "op"]
            for gate in PROBES:
                name = vector(gate, setting, index)
                control += [f"let {name} = (i(vmeter_step_{gate}) - i(vmeter_rest_{gate})) / {STEP}", f"print {name}"]
    stdout = simulate(folder, "gain_switch gate resistance at each GSEL setting", text, body, control)
    found = {}
    for setting in SETTINGS:
        found[setting] = {}
        for gate in PROBES:
            siemens = [printed(stdout, vector(gate, setting, index)) for index in range(len(LEVELS))]
            found[setting][gate] = [math.inf if value == 0 else 1 / value for value in siemens]
    return found


# ---- verdict ---------------------------------------------------------------------
def on_limit(gate):
    return DIVIDER_LIMIT if gate == DIVIDER_GATE else ON_LIMIT


def verdict(measured):
    """Every way the measured gates differ from CONDUCTING, as sentences; empty when they agree."""
    problems = []
    for setting in SETTINGS:
        label = f"GSEL {setting[0]}{setting[1]}"
        gates = measured.get(setting)
        if not isinstance(gates, dict):
            problems.append(f"{label}: not measured")
            continue
        for gate in PROBES:
            values = gates.get(gate)
            if not isinstance(values, list) or len(values) != len(LEVELS) or any(math.isnan(value) for value in values):
                problems.append(f"{label}: {gate} has no reading at every FB level")
                continue
            if gate in CONDUCTING[setting]:
                worst, level = max((value if value > 0 else math.inf, level) for value, level in zip(values, LEVELS))
                if not worst < on_limit(gate):
                    problems.append(f"{label}: {gate} must conduct, and reads {worst:.3g} ohm at FB = {level} V")
            else:
                worst, level = min((abs(value), level) for value, level in zip(values, LEVELS))
                if not worst > OFF_LIMIT:
                    problems.append(f"{label}: {gate} must not conduct, and reads {worst:.3g} ohm at FB = {level} V")
    return problems


def swapped(text, first="MNT2M", second="MNT200M"):
    """The netlist with the gate nets of two devices exchanged."""
    listed = devices(text, CELL)
    lines = text.splitlines()
    for name, other in ((first, second), (second, first)):
        index = next(k for k, line in enumerate(lines) if line.startswith(f"X{name} "))
        words = lines[index].split()
        words[2] = listed[other][0][1]
        lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gain_switch")
    build(DESIGN, "sky130", out, [CELL])
    return out


@pytest.fixture(scope="module")
def measured(built, tmp_path_factory):
    return measure(tmp_path_factory.mktemp("gain_switch_sim"), built / "spice" / f"{CELL}.spice")


# ---- the cell in ngspice ----------------------------------------------------------
def test_probes_cover_every_gate():
    assert {name for name, *_ in GATES} == set(PROBES)
    for name, side, path, _, _ in GATES:
        assert set(PROBES[name]) == {side, path}
    assert set(SETTINGS) == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_exactly_the_listed_gates_conduct(measured):
    assert verdict(measured) == []


def test_swapped_gate_nets_fail(built, tmp_path):
    path = tmp_path / "swapped.spice"
    path.write_text(swapped((built / "spice" / f"{CELL}.spice").read_text()))
    assert devices(path.read_text(), CELL)["MNT2M"][0] == ("R2M", "S200M", "FB", "VSS")
    problems = verdict(measure(tmp_path, path))
    assert any(problem.startswith("GSEL 00: T2M must conduct") for problem in problems), problems
    assert any(problem.startswith("GSEL 00: T200M must not conduct") for problem in problems), problems
    assert any(problem.startswith("GSEL 01: T200M must conduct") for problem in problems), problems


def test_cut_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="ngspice failed"):
        measure(tmp_path, CUT)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure(tmp_path, tmp_path / "none.spice")


def test_reordered_ports_fail(built, tmp_path):
    text = (built / "spice" / f"{CELL}.spice").read_text()
    path = tmp_path / "reordered.spice"
    path.write_text(text.replace(f".subckt {CELL} FB R2M ", f".subckt {CELL} R2M FB "))
    with pytest.raises(ValueError, match="defines no .subckt"):
        measure(tmp_path, path)


# ---- the verdict on made-up readings ----------------------------------------------
def readings(on, off):
    """Every gate at one value over the FB levels: on times its own limit for the conducting gates, off for the others."""
    return {setting: {gate: [on * on_limit(gate) if gate in CONDUCTING[setting] else off] * len(LEVELS)
                      for gate in PROBES}
            for setting in SETTINGS}


def test_verdict_limits():
    assert verdict(readings(0.999, OFF_LIMIT * 1.001)) == []
    assert verdict(readings(0.999, -OFF_LIMIT * 1.001)) == []
    assert verdict(readings(0.5, math.inf)) == []
    high = verdict(readings(1.001, OFF_LIMIT * 1.001))
    assert len(high) == 6 and all("must conduct" in problem for problem in high)
    low = verdict(readings(0.999, OFF_LIMIT * 0.999))
    assert len(low) == 10 and all("must not conduct" in problem for problem in low)
    assert len(verdict(readings(0.999, -OFF_LIMIT * 0.999))) == 10
    assert len(verdict(readings(-1.0 / ON_LIMIT, OFF_LIMIT * 2))) == 6


def test_divider_gate_has_its_own_limit():
    wide = readings(0.5, 1e12)
    for setting in ((1, 0), (1, 1)):
        wide[setting][DIVIDER_GATE] = [DIVIDER_LIMIT * 0.999] * len(LEVELS)
    assert verdict(wide) == []
    wide[(1, 1)][DIVIDER_GATE][2] = DIVIDER_LIMIT * 1.001
    assert verdict(wide) == [f"GSEL 11: {DIVIDER_GATE} must conduct, and reads {DIVIDER_LIMIT * 1.001:.3g} ohm "
                             f"at FB = {LEVELS[2]} V"]
    # the 2/0.5 um gate that the divider had first, about 4.9 kOhm
    wide[(1, 1)][DIVIDER_GATE][2] = 4.9e3
    assert len(verdict(wide)) == 1


def test_divider_gate_is_the_wide_one():
    gates = {mos.name: mos for mos in GainSwitch().switches()}
    wide = {name for name, mos in gates.items() if mos.w > GainSwitch().switch_n_w}
    assert wide == {f"MN{DIVIDER_GATE}", f"MP{DIVIDER_GATE}"}


@pytest.mark.parametrize("at", [0, len(LEVELS) - 1])
def test_verdict_finds_the_worst_level(at):
    on = readings(0.05, 1e12)
    on[(0, 0)]["T2M"][at] = ON_LIMIT * 1.001
    assert verdict(on) == [f"GSEL 00: T2M must conduct, and reads {ON_LIMIT * 1.001:.3g} ohm at FB = {LEVELS[at]} V"]
    off = readings(0.05, 1e12)
    off[(0, 0)]["TTAP"][at] = OFF_LIMIT * 0.999
    assert verdict(off) == [f"GSEL 00: TTAP must not conduct, and reads {OFF_LIMIT * 0.999:.3g} ohm at FB = {LEVELS[at]} V"]


def test_verdict_refuses_missing_readings():
    full = readings(0.05, 1e12)
    short = readings(0.05, 1e12)
    short[(1, 1)]["T1G"] = short[(1, 1)]["T1G"][:-1]
    assert verdict(short) == ["GSEL 11: T1G has no reading at every FB level"]
    gap = readings(0.05, 1e12)
    gap[(0, 1)]["T200M"][2] = math.nan
    assert verdict(gap) == ["GSEL 01: T200M has no reading at every FB level"]
    del full[(1, 0)]["TTAP"]
    assert verdict(full) == ["GSEL 10: TTAP has no reading at every FB level"]
    assert verdict({}) == [f"GSEL {a}{b}: not measured" for a, b in SETTINGS]


# ---- layout ----------------------------------------------------------------------
def layer_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()


@pytest.fixture(scope="module")
def layout(built):
    found = db.Layout()
    found.read(str(built / "gds" / f"{CELL}.gds"))
    return found, found.top_cell()


def short_landings(found, cell, ports):
    """Ports without a met2 label on a horizontal stretch of met2 TRACK_WIDTH wide and MIN_TRACK long round it."""
    met2 = layer_region(found, cell, "met2")
    labels = {}
    texts = cell.begin_shapes_rec(found.layer(*sky130.LAYERS["met2.label"]))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            labels.setdefault(shape.text_string, []).append(shape.text.transformed(texts.trans()).position())
        texts.next()
    half_length, half_width = round(MIN_TRACK / 2 / found.dbu), round(TRACK_WIDTH / 2 / found.dbu)
    short = []
    for port in ports:
        points = labels.get(port, [])
        landed = [point for point in points
                  if (db.Region(db.Box(point.x - half_length, point.y - half_width,
                                       point.x + half_length, point.y + half_width)) - met2).is_empty()]
        if not points or len(landed) != len(points):
            short.append(port)
    return short


def test_ports_land_on_met2(layout):
    found, cell = layout
    assert short_landings(found, cell, PORTS) == []


def test_short_landings_are_found():
    found = db.Layout()
    found.dbu = sky130.DBU
    cell = found.create_cell("landings")
    met2, label = (found.layer(*sky130.LAYERS[name]) for name in ("met2", "met2.label"))
    cases = {"LONG": (1.0, 0.32), "SHORT": (0.99, 0.32), "NARROW": (1.0, 0.31)}
    for index, (name, (length, width)) in enumerate(cases.items()):
        y = 2.0 * index
        cell.shapes(met2).insert(db.DBox(0, y, length, y + width))
        cell.shapes(label).insert(db.DText(name, length / 2, y + width / 2))
    cell.shapes(label).insert(db.DText("OFF", 5.0, 0.16))
    assert short_landings(found, cell, ["LONG", "SHORT", "NARROW", "OFF", "NONE"]) == ["SHORT", "NARROW", "OFF", "NONE"]


def test_nothing_above_met2(layout):
    found, cell = layout
    for name in ("via2", "met3", "via3", "met4", "capm"):
        assert layer_region(found, cell, name).is_empty(), name


def test_guards_of_the_drawing():
    _, guards = GainSwitch().draw(sky130)
    assert [(guard.what, guard.kind, guard.net) for guard in guards] == GainSwitch().guards()


# ---- channel packing --------------------------------------------------------------
def pad(x):
    return Box(x - 0.13, 0, x + 0.13, 0.3)


def test_pack_puts_the_upper_pin_higher():
    # B starts further left, so it would take the first row but for A's drop.
    for pins in ([("A", pad(1.0), "above"), ("B", pad(0.8), "below")],
                 [("B", pad(0.8), "below"), ("A", pad(1.0), "above")]):
        assert pack(sky130, pins) == [["A"], ["B"]]
    assert pack(sky130, [("A", pad(1.0), "below"), ("B", pad(1.2), "above")]) == [["B"], ["A"]]


def test_pack_drop_spacing_limit():
    apart = DROP_WIDTH + sky130.RULES["m1.2"]
    near = [("A", pad(1.0), "above"), ("B", pad(round(1.0 - apart + 0.005, 6)), "below")]
    far = [("A", pad(1.0), "above"), ("B", pad(round(1.0 - apart, 6)), "below")]
    assert pack(sky130, near) == [["A"], ["B"]]
    assert pack(sky130, far) == [["B"], ["A"]]


def test_pack_shares_rows_past_the_track_space():
    # Short tracks grow to MIN_TRACK and keep 0.2 um between them.
    reach = MIN_TRACK + TRACK_PITCH - TRACK_WIDTH
    near = [("A", pad(0.0), "above"), ("B", pad(round(reach - 0.005, 6)), "above")]
    far = [("A", pad(0.0), "above"), ("B", pad(reach), "above")]
    assert pack(sky130, near) == [["A"], ["B"]]
    assert pack(sky130, far) == [["A", "B"]]


def test_pack_refuses_crossings():
    with pytest.raises(ValueError, match="same side"):
        pack(sky130, [("A", pad(1.0), "above"), ("B", pad(1.395), "above")])
    pack(sky130, [("A", pad(1.0), "above"), ("B", pad(1.4), "above")])
    cycle = [("A", pad(1.0), "above"), ("B", pad(1.2), "below"), ("B", pad(3.0), "above"), ("A", pad(3.2), "below")]
    with pytest.raises(ValueError, match="no order of tracks"):
        pack(sky130, cycle)
    with pytest.raises(ValueError, match="not above or below"):
        pack(sky130, [("A", pad(1.0), "left")])
