# ---------------------------------------------------------------------------
# tests/test_matched.py: diff pair and mirrors, order, layout and ngspice
# ---------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from cluster_clamp.build import build
from cluster_clamp.checks.ring import extract, labels_of
from cluster_clamp.description import DescriptionError, read
from cluster_clamp.kits import sky130
from cluster_clamp.primitives.centroid import Finger, Row, dummy_ends, off_centre, palindrome, pair_orders, row_columns
from cluster_clamp.primitives.current_mirror import CurrentMirror
from cluster_clamp.primitives.diff_pair import DiffPair
from ngspice_deck import printed, simulate
from spice_lines import devices

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
HEAD = 'kits = ["sky130"]\n'

PAIRS = ["diff_pair", "diff_pair_min"]
MIRRORS = ["current_mirror_load", "current_mirror_bias"]
CELLS = PAIRS + MIRRORS
TOLERANCE = 0.001

# Layers from poly to met2: licon joins poly heads and diffusion columns to li1,
# and diffusion stays out so that the columns keep their own nets.
STACK = ("poly", "licon", "li1", "mcon", "met1", "via", "met2")


@pytest.fixture(scope="module")
def cells():
    found, _ = read(DESIGN)
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("matched")
    build(DESIGN, "sky130", out, CELLS)
    return out


# ---- orders -------------------------------------------------------------------
def test_first_cut_pair_is_abba_over_baab(cells):
    pair = cells["diff_pair"]
    rows, _ = pair.plan()
    orders = ["".join({"MA": "A", "MB": "B", None: "d"}[finger.device] for finger in row.fingers) for row in rows]
    assert orders == ["dABBAd", "dBAABd"]
    assert (pair.w, pair.l, pair.fingers, pair.isolated) == (60.0, 2.0, 4, True)


@pytest.mark.parametrize("name", CELLS)
def test_placement_is_common_centroid(cells, name):
    rows, _ = cells[name].plan()
    assert off_centre([finger for row in rows for finger in row.fingers]) == []


def fingers_of(orders):
    return [Finger(device, "G", column, row) for row, order in enumerate(orders) for column, device in enumerate(order)]


@pytest.mark.parametrize("orders", [["AABB"], ["ABAB"], ["ABBA", "ABAB"], ["ABBA", "AABB"]])
def test_order_off_the_centroid_fails(orders):
    problems = off_centre(fingers_of(orders))
    assert problems and all("centroid" in problem for problem in problems)


def test_centroid_check_needs_devices():
    assert off_centre([Finger(None, "DUM", 0, 0)]) == ["the placement holds no device fingers"]


def test_centroid_tolerance_edge():
    # B sits 0.002 pitches off A's centroid; a tolerance either side of the offset decides.
    fingers = [Finger("A", "G", 0.0, 0), Finger("A", "G", 2.0, 0), Finger("B", "G", 0.998, 0), Finger("B", "G", 1.006, 0)]
    assert off_centre(fingers, tolerance=0.0011) == []
    assert len(off_centre(fingers, tolerance=0.0009)) == 2


@pytest.mark.parametrize("fingers, rows, orders", [
    (4, 2, ["ABBA", "BAAB"]),
    (4, 1, ["ABBAABBA"]),
    (2, 1, ["ABBA"]),
    (8, 2, ["ABBAABBA", "BAABBAAB"]),
])
def test_pair_orders(fingers, rows, orders):
    assert pair_orders(fingers, rows) == orders


@pytest.mark.parametrize("fingers, rows", [(3, 1), (4, 4), (6, 2), (4, 3), (0, 1), (4, 0)])
def test_pair_orders_refused(fingers, rows):
    with pytest.raises(ValueError):
        pair_orders(fingers, rows)


@pytest.mark.parametrize("units, order", [
    ([("MB", 1), ("M6", 6), ("M5", 4)], ["M6", "M5", "M6", "M5", "M6", "MB", "M6", "M5", "M6", "M5", "M6"]),
    ([("M3", 2), ("M2", 2)], ["M3", "M2", "M2", "M3"]),
    ([("M2", 2), ("M3", 2)], ["M2", "M3", "M3", "M2"]),
    ([("MX", 3)], ["MX", "MX", "MX"]),
])
def test_palindrome(units, order):
    assert palindrome(units) == order


@pytest.mark.parametrize("units, message", [
    ([("M1", 1), ("M2", 1)], "odd unit counts"),
    ([("M1", 3), ("M2", 2), ("M3", 5)], "odd unit counts"),
    ([("M1", 2), ("M1", 2)], "twice"),
    ([("M1", 0), ("M2", 2)], "at least one unit"),
])
def test_palindrome_refused(units, message):
    with pytest.raises(ValueError, match=message):
        palindrome(units)


def test_columns_of_abba():
    drains = {"A": "DA", "B": "DB"}
    assert row_columns(list("ABBA"), "drain", drains, "S") == ("DA", "DA", "S", "DB", "S", "DA", "DA")
    assert row_columns(list("AABB"), "source", drains, "S") == ("S", "S", "DA", "S", "DB", "S", "S")


@pytest.mark.parametrize("order, first", [("ABBA", "source"), ("AB", "source"), ("ABAB", "drain")])
def test_drain_shared_by_two_devices_is_refused(order, first):
    with pytest.raises(ValueError, match="share a drain column"):
        row_columns(list(order), first, {"A": "DA", "B": "DB"}, "S")


# ---- dummies -------------------------------------------------------------------
DUMMY_GATES = {"diff_pair": "DUM", "diff_pair_min": "DUM", "current_mirror_load": "VDD", "current_mirror_bias": "VSS"}


@pytest.mark.parametrize("name", CELLS)
def test_dummies_at_both_ends(cells, name):
    rows, _ = cells[name].plan()
    assert dummy_ends(rows, DUMMY_GATES[name]) == []


def test_missing_dummy_is_found():
    row = Row((Finger(None, "DUM", 0, 0), Finger("A", "GA", 1, 0), Finger("B", "GB", 2, 0)), ("DA",) * 4)
    assert dummy_ends([row], "DUM") == ["row 0 has no dummy on DUM at its right end"]
    inside = Row((Finger(None, "DUM", 0, 0), Finger(None, "DUM", 1, 0), Finger("A", "GA", 2, 0), Finger(None, "DUM", 3, 0)), ("DA",) * 5)
    assert dummy_ends([inside], "DUM") == ["row 0 holds 1 dummy gates between its devices"]
    wrong = Row((Finger(None, "VSS", 0, 0), Finger("A", "GA", 1, 0), Finger(None, "DUM", 2, 0)), ("DA",) * 4)
    assert dummy_ends([wrong], "DUM") == ["row 0 has no dummy on DUM at its left end"]


@pytest.mark.parametrize("name", CELLS)
def test_dummies_are_tied_in_the_netlist(built, cells, name):
    listed = devices((built / "spice" / f"{name}.spice").read_text(), name)
    dummies = {key: value for key, value in listed.items() if key.startswith("MDUM_")}
    rows, _ = cells[name].plan()
    assert len(dummies) == 2 * len(rows)
    body = {"diff_pair": "CS", "diff_pair_min": "VSS", "current_mirror_load": "VDD", "current_mirror_bias": "VSS"}[name]
    for key, (nets, _, params) in dummies.items():
        drain, gate, source, bulk = nets
        assert gate == DUMMY_GATES[name] and drain == source and bulk == body, (key, nets)
        assert params["nf"] == 1


# ---- layout against the plan -------------------------------------------------------
def layout_nets(path):
    """Gates (poly over diffusion) and the labelled net of each gate and of the li1 beside it."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    network, layers, texts = extract(sky130, layout, top, STACK)

    def name_at(layer, x, y):
        net = network.probe_net(layers[layer], db.DPoint(x, y))
        if net is None:
            return None
        names = labels_of(network, texts, net)
        return names[0] if len(names) == 1 else "+".join(names) or "unnamed"

    poly = db.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*sky130.LAYERS["diff"])))
    gates = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in (poly & diff).merged().each()),
                   key=lambda box: (round(box.bottom, 3), box.left))
    rows = {}
    for box in gates:
        rows.setdefault(round(box.bottom, 3), []).append(box)
    found = []
    for boxes in rows.values():
        nets = [name_at("poly", box.center().x, box.center().y) for box in boxes]
        middle = (boxes[0].bottom + boxes[0].top) / 2
        # li1 of each column sits midway between two gates, and beyond each end gate
        pitch = boxes[1].left - boxes[0].left
        xs = [boxes[0].left - (pitch - boxes[0].width()) / 2] + [box.right + (pitch - box.width()) / 2 for box in boxes]
        columns = [name_at("li1", x, middle) for x in xs]
        found.append((boxes, nets, columns))
    return found


@pytest.mark.parametrize("name", CELLS)
def test_drawn_gates_and_columns_follow_the_plan(built, cells, name):
    cell = cells[name]
    rows, _ = cell.plan()
    drawn = layout_nets(built / "gds" / f"{name}.gds")
    assert len(drawn) == len(rows)
    finger = cell.finger() if isinstance(cell, DiffPair) else cell.unit_w / 2
    for row, (boxes, nets, columns) in zip(rows, drawn):
        assert nets == [gate.net for gate in row.fingers]
        assert tuple(columns) == row.columns
        for box in boxes:
            assert abs(box.width() - cell.l) < TOLERANCE and abs(box.height() - finger) < TOLERANCE


@pytest.mark.parametrize("name", CELLS)
def test_netlist_fingers_match_layout(built, cells, name):
    """One device line a drawn gate, each with the drawn finger's W and L."""
    listed = devices((built / "spice" / f"{name}.spice").read_text(), name)
    drawn = layout_nets(built / "gds" / f"{name}.gds")
    boxes = [box for row in drawn for box in row[0]]
    assert len(listed) == len(boxes)
    for key, (_, _, params) in listed.items():
        assert params["nf"] == 1
        assert abs(params["L"] - boxes[0].width()) < TOLERANCE
        assert abs(params["W"] - boxes[0].height()) < TOLERANCE
    total = {}
    for key, (_, _, params) in listed.items():
        device = key.rsplit("_", 1)[0]
        total[device] = total.get(device, 0) + params["W"]
    cell = cells[name]
    if isinstance(cell, DiffPair):
        assert total["MA"] == pytest.approx(cell.w) and total["MB"] == pytest.approx(cell.w)
    else:
        for device, count in cell.units:
            assert total[device] == pytest.approx(count * cell.unit_w)


# ---- description -------------------------------------------------------------------
DESCRIPTION_CASES = {
    "bool":        ('[cell.x]\nprimitive = "diff_pair"\nisolated = 1\n', "isolated must be true or false"),
    "bool text":   ('[cell.x]\nprimitive = "diff_pair"\nisolated = "yes"\n', "isolated must be true or false"),
    "rows text":   ('[cell.x]\nprimitive = "diff_pair"\nrows = "2"\n', "rows must be a whole number"),
    "units":       ('[cell.x]\nprimitive = "current_mirror"\nunits = [["M1", "2"]]\n', r"list of \[name, count\] pairs"),
    "kind":        ('[cell.x]\nprimitive = "current_mirror"\nkind = 1\n', "kind must be a string"),
    "unknown":     ('[cell.x]\nprimitive = "current_mirror"\nratio = 6\n', "no parameter 'ratio'"),
}


@pytest.mark.parametrize("case", DESCRIPTION_CASES)
def test_description_errors(tmp_path, case):
    text, message = DESCRIPTION_CASES[case]
    path = tmp_path / "clamp.toml"
    path.write_text(HEAD + text)
    with pytest.raises(DescriptionError, match=message):
        read(path)


BUILD_CASES = {
    "odd per row":   ('primitive = "diff_pair"\nfingers = 3\nrows = 1\n', "even count"),
    "rows":          ('primitive = "diff_pair"\nfingers = 4\nrows = 3\n', "even count"),
    "narrow":        ('primitive = "diff_pair"\nw = 1.0\nfingers = 2\nrows = 1\n', "holds no 3 tracks"),
    "short":         ('primitive = "diff_pair"\nl = 0.45\n', "minimum"),
    "two odd":       ('primitive = "current_mirror"\nunits = [["M1", 1], ["M2", 3]]\n', "odd unit counts"),
    "kind":          ('primitive = "current_mirror"\nkind = "xfet"\n', "nfet or pfet"),
    "name":          ('primitive = "current_mirror"\nunits = [["Q1", 2], ["M2", 2]]\n', "start with M"),
    "alone":         ('primitive = "current_mirror"\nunits = [["M1", 2]]\n', "at least one output"),
    "unit width":    ('primitive = "current_mirror"\nunit_w = 0.8\n', "finger width"),
}


@pytest.mark.parametrize("case", BUILD_CASES)
def test_bad_cell_builds_nothing(tmp_path, case):
    text, message = BUILD_CASES[case]
    path = tmp_path / "clamp.toml"
    path.write_text(HEAD + '[cell.good]\nprimitive = "guard_ring"\n\n[cell.bad]\n' + text)
    out = tmp_path / "out"
    with pytest.raises(ValueError, match=message):
        build(path, "sky130", out)
    assert not out.exists()


def test_ports_follow_the_options():
    assert DiffPair().ports == ("DA", "DB", "GA", "GB", "CS", "DUM", "VDD", "VSS")
    assert DiffPair(isolated=False).ports == ("DA", "DB", "GA", "GB", "CS", "DUM", "VSS")
    assert CurrentMirror().ports == ("G", "D6", "D5", "VSS")
    assert CurrentMirror(kind="pfet", units=(("M3", 2), ("M2", 2))).ports == ("G", "D2", "VDD", "VSS")


# ---- the cells in ngspice ------------------------------------------------------------
def renamed(text, old, new):
    return text.replace(f".subckt {old} ", f".subckt {new} ").replace(f".ends {old}", f".ends {new}")


def crossed_finger(text):
    """The pair with the drain of MA_2 on DB: three fingers against five."""
    line = next(line for line in text.splitlines() if line.startswith("XMA_2 "))
    words = line.split()
    words[1] = "DB"
    return text.replace(line, " ".join(words))


@pytest.fixture(scope="module")
def pair_currents(built, tmp_path_factory):
    """{variant: (balanced IA, IB, steered IA, IB)} with a 6 uA tail, drains at 2.5 V, GB at 1.65 V, GA at GB and STEER above."""
    text = (built / "spice" / "diff_pair.spice").read_text()
    cells = renamed(text, "diff_pair", "pair_built") + "\n" + renamed(crossed_finger(text), "diff_pair", "pair_crossed")
    body = ["VDD vdd 0 3.3", "VGB gb 0 1.65", "VGA ga gb 0"]
    control = []
    for variant in ("built", "crossed"):
        body += [f"VDA_{variant} da_{variant} 0 2.5", f"VDB_{variant} db_{variant} 0 2.5",
                 f"ITAIL_{variant} cs_{variant} 0 6u",
                 f"X{variant} da_{variant} db_{variant} ga gb cs_{variant} 0 vdd 0 pair_{variant}"]
    for step, label in ((0, "balanced"), (STEER, "steered")):
        control += [f"alter vga dc = {step}", "op"]
        for variant in ("built", "crossed"):
            control += [f"let {label}_a_{variant} = -i(vda_{variant})", f"let {label}_b_{variant} = -i(vdb_{variant})",
                        f"print {label}_a_{variant}", f"print {label}_b_{variant}"]
    stdout = simulate(tmp_path_factory.mktemp("pair_sim"), "diff_pair balance and steering", cells, body, control)
    return {variant: tuple(printed(stdout, f"{label}_{side}_{variant}") for label in ("balanced", "steered") for side in "ab")
            for variant in ("built", "crossed")}


# 200 mV between the gates puts all but a few percent of the tail into one side.
STEER = 0.2
STEERED = 0.95


def pair_verdict(currents):
    balanced_a, balanced_b, steered_a, steered_b = currents
    if abs(balanced_a / balanced_b - 1) > 0.01:
        return f"the pair splits {balanced_a:.4g} A against {balanced_b:.4g} A at equal gates"
    if not steered_a > STEERED * (steered_a + steered_b):
        return f"{STEER * 1e3:g} mV on GA steers only {steered_a / (steered_a + steered_b):.2%} of the tail to DA"
    return None


def test_pair_balances_and_steers(pair_currents):
    assert pair_verdict(pair_currents["built"]) is None
    assert sum(pair_currents["built"][:2]) == pytest.approx(6e-6, rel=1e-3)


def test_pair_with_a_crossed_finger_fails(pair_currents):
    assert "splits" in pair_verdict(pair_currents["crossed"])


def test_pair_verdict_edges():
    assert pair_verdict((3.0148e-6, 2.985e-6, 5.9e-6, 0.1e-6)) is None
    assert "splits" in pair_verdict((3.0e-6, 2.96e-6, 5.9e-6, 0.1e-6))
    assert "splits" in pair_verdict((2.96e-6, 3.0e-6, 5.9e-6, 0.1e-6))
    assert pair_verdict((3.0e-6, 3.0e-6, 5.71e-6, 0.29e-6)) is None
    assert "steers" in pair_verdict((3.0e-6, 3.0e-6, 5.69e-6, 0.31e-6))


MIRROR_RUNS = {
    # cell, diode current, {output: (drain voltage from the rail or None for the diode's, ratio, tolerance)}, rail
    "current_mirror_bias": (1e-6, {"D6": (0.8, 6, 0.02), "D5": (1.65, 4, 0.02)}, "VSS"),
    "current_mirror_load": (3e-6, {"D2": (None, 1, 0.002)}, "VDD"),
}


@pytest.fixture(scope="module")
def mirror_ratios(built, tmp_path_factory):
    found = {}
    for name, (current, outputs, rail) in MIRROR_RUNS.items():
        text = (built / "spice" / f"{name}.spice").read_text()
        ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(f".subckt {name} "))
        nets = {"G": "g", "VSS": "0", "VDD": "vdd"}
        body = ["VDD vdd 0 3.3"]
        body.append(f"IREF g 0 {current}" if rail == "VDD" else f"IREF vdd g {current}")
        control = ["op"]
        for port, (level, _, _) in outputs.items():
            voltage = 3.3 - level if rail == "VDD" and level is not None else level
            nets[port] = port.lower()
            body.append(f"V{port} {port.lower()} 0 {1.0 if voltage is None else voltage}")
            if voltage is None:
                control += [f"alter v{port.lower()} dc = $&v(g)", "op"]
        body.append(f"XM {' '.join(nets[port] for port in ports)} {name}")
        control += [f"let ratio_{port.lower()} = abs(i(v{port.lower()})) / {current}" for port in outputs]
        control += [f"print ratio_{port.lower()}" for port in outputs]
        stdout = simulate(tmp_path_factory.mktemp(name), f"{name} ratio at tt", text, body, control)
        found[name] = {port: printed(stdout, f"ratio_{port.lower()}") for port in outputs}
    return found


@pytest.mark.parametrize("name", MIRROR_RUNS)
def test_mirror_ratio(mirror_ratios, name):
    for port, (_, ratio, tolerance) in MIRROR_RUNS[name][1].items():
        assert mirror_ratios[name][port] == pytest.approx(ratio, rel=tolerance), port


# ---- the bench's figures at one point, by a second simulation ----------------------------
RECORDED = ROOT / "tests" / "cases" / "matching_run.txt"


def recorded(name):
    return printed(RECORDED.read_text(), name)


@pytest.fixture(scope="module")
def bias_point(built, tmp_path_factory):
    """The schematic bias mirror at 1 uA with D6 at the recorded tail voltage and D5 at 1.65 V, at tt."""
    text = (built / "spice" / "current_mirror_bias.spice").read_text()
    model = sky130.MODELS["nfet"]
    body = ["VDD vdd 0 3.3", "IREF vdd g 1u", f"V6 d6 0 {recorded('v_cs')}", "V5 d5 0 1.65", "XM g d6 d5 0 current_mirror_bias"]
    control = ["op",
               "let err_d6 = 100 * (abs(i(v6)) / 6e-6 - 1)", "let err_d5 = 100 * (abs(i(v5)) / 4e-6 - 1)",
               f"let device_gm_id = @m.xm.xmb_1.m{model}[gm] / @m.xm.xmb_1.m{model}[id]",
               "print err_d6 err_d5 device_gm_id"]
    stdout = simulate(tmp_path_factory.mktemp("bias_point"), "bias mirror at the bench's point", text, body, control)
    return {name: printed(stdout, name) for name in ("err_d6", "err_d5", "device_gm_id")}


def test_bench_ratio_errors_by_second_simulation(bias_point):
    # The recorded run is of the cell extracted with its wire resistance, so the two agree within hundredths of a percent.
    assert bias_point["err_d5"] == pytest.approx(recorded("err_d5_1u_pct"), abs=0.05)
    assert bias_point["err_d6"] == pytest.approx(recorded("err_d6_1u_pct"), abs=0.05)
    # M5 sees 0.77 V more across it than the diode, so it carries more, not less.
    assert bias_point["err_d5"] > 1.0


def test_bench_gm_id_against_the_device(bias_point):
    """The bench's gm/Id from a 1 % current step against the model's own gm/Id of a diode finger."""
    assert recorded("gm_id_bias_1u") == pytest.approx(bias_point["device_gm_id"], rel=0.02)
