# ---------------------------------------------------------------------------
# test_terminals.py: device terminals pinned to the circuit, cell in ngspice
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from cluster_clamp.blocks.gain_switch import GainSwitch
from cluster_clamp.blocks.pseudo_resistor_chain import PseudoResistorChain
from cluster_clamp.build import build
from cluster_clamp.description import read
from cluster_clamp.kits import sky130
from cluster_clamp.primitives.guarded import Primitive
from cluster_clamp.primitives.guard_ring import GuardRing
from cluster_clamp.primitives.pseudo_resistor import PseudoResistor
from ngspice_deck import printed, simulate
from spice_lines import devices

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"

# Terminals d g s b of every device, as the circuit has them.
CIRCUITS = {
    "pseudo_resistor": {
        "PA":  ("pfet", ("A",   "G",   "S",   "A")),
        "PB":  ("pfet", ("B",   "G",   "S",   "B")),
        "MCS": ("nfet", ("G",   "VBC", "VSS", "VSS")),
        "MBI": ("nfet", ("VDD", "S",   "G",   "G")),
    },
    "guard_ring": {
        "M1":  ("nfet", ("D",   "G",   "S",   "VSS")),
    },
    "gain_switch": {
        "MPG0B":     ("pfet", ("G0B",    "GSEL0",  "VDD",    "VDD")),
        "MNG0B":     ("nfet", ("G0B",    "GSEL0",  "VSS",    "VSS")),
        "MPG1B":     ("pfet", ("G1B",    "GSEL1",  "VDD",    "VDD")),
        "MNG1B":     ("nfet", ("G1B",    "GSEL1",  "VSS",    "VSS")),
        "MPS2M1":    ("pfet", ("XS2M",   "GSEL1",  "VDD",    "VDD")),
        "MPS2M2":    ("pfet", ("S2M",    "GSEL0",  "XS2M",   "VDD")),
        "MNS2M1":    ("nfet", ("S2M",    "GSEL1",  "VSS",    "VSS")),
        "MNS2M2":    ("nfet", ("S2M",    "GSEL0",  "VSS",    "VSS")),
        "MPS2MB":    ("pfet", ("S2MB",   "S2M",    "VDD",    "VDD")),
        "MNS2MB":    ("nfet", ("S2MB",   "S2M",    "VSS",    "VSS")),
        "MPS200M1":  ("pfet", ("XS200M", "GSEL1",  "VDD",    "VDD")),
        "MPS200M2":  ("pfet", ("S200M",  "G0B",    "XS200M", "VDD")),
        "MNS200M1":  ("nfet", ("S200M",  "GSEL1",  "VSS",    "VSS")),
        "MNS200M2":  ("nfet", ("S200M",  "G0B",    "VSS",    "VSS")),
        "MPS200MB":  ("pfet", ("S200MB", "S200M",  "VDD",    "VDD")),
        "MNS200MB":  ("nfet", ("S200MB", "S200M",  "VSS",    "VSS")),
        "MNT2M":     ("nfet", ("R2M",    "S2M",    "FB",     "VSS")),
        "MPT2M":     ("pfet", ("R2M",    "S2MB",   "FB",     "VDD")),
        "MNT200M":   ("nfet", ("CHA",    "S200M",  "FB",     "VSS")),
        "MPT200M":   ("pfet", ("CHA",    "S200MB", "FB",     "VDD")),
        "MNT1G":     ("nfet", ("DTOP",   "GSEL1",  "FB",     "VSS")),
        "MPT1G":     ("pfet", ("DTOP",   "G1B",    "FB",     "VDD")),
        "MNTTAP":    ("nfet", ("CHA",    "GSEL1",  "TAP",    "VSS")),
        "MPTTAP":    ("pfet", ("CHA",    "G1B",    "TAP",    "VDD")),
    },
}


# W, L and fingers of each transmission gate. The divider's gate carries 1.25 uA
# for each volt of swing and is drawn wide; the others carry nanoamperes.
SWITCH_SIZES = {
    "MNT2M":   (2.0,  0.5, 1), "MPT2M":   (2.0,  0.5, 1),
    "MNT200M": (2.0,  0.5, 1), "MPT200M": (2.0,  0.5, 1),
    "MNT1G":   (21.0, 0.5, 3), "MPT1G":   (21.0, 0.5, 3),
    "MNTTAP":  (2.0,  0.5, 1), "MPTTAP":  (2.0,  0.5, 1),
}


def fingers(name, count, kind, nets):
    return {f"{name}_{k}": (kind, nets) for k in range(1, count + 1)}


# Matched cells write one line a finger; the dummies are numbered row by row, left to right.
CIRCUITS["diff_pair"] = {
    **fingers("MA", 4, "nfet", ("DA", "GA", "CS", "CS")),
    **fingers("MB", 4, "nfet", ("DB", "GB", "CS", "CS")),
    "MDUM_1": ("nfet", ("DA", "DUM", "DA", "CS")), "MDUM_2": ("nfet", ("DA", "DUM", "DA", "CS")),
    "MDUM_3": ("nfet", ("DB", "DUM", "DB", "CS")), "MDUM_4": ("nfet", ("DB", "DUM", "DB", "CS")),
}
CIRCUITS["diff_pair_min"] = {
    **fingers("MA", 2, "nfet", ("DA", "GA", "CS", "VSS")),
    **fingers("MB", 2, "nfet", ("DB", "GB", "CS", "VSS")),
    **fingers("MDUM", 2, "nfet", ("DA", "DUM", "DA", "VSS")),
}
CIRCUITS["current_mirror_bias"] = {
    **fingers("MB", 2, "nfet", ("G", "G", "VSS", "VSS")),
    **fingers("M6", 12, "nfet", ("D6", "G", "VSS", "VSS")),
    **fingers("M5", 8, "nfet", ("D5", "G", "VSS", "VSS")),
    **fingers("MDUM", 2, "nfet", ("VSS", "VSS", "VSS", "VSS")),
}
CIRCUITS["current_mirror_load"] = {
    **fingers("M3", 4, "pfet", ("G", "G", "VDD", "VDD")),
    **fingers("M2", 4, "pfet", ("D2", "G", "VDD", "VDD")),
    **fingers("MDUM", 2, "pfet", ("VDD", "VDD", "VDD", "VDD")),
}
CIRCUITS["opamp_pair"] = CIRCUITS["diff_pair"]
CIRCUITS["opamp_load"] = CIRCUITS["current_mirror_load"]
# The op-amp's tail has no diode: its gates G come from VBN.
CIRCUITS["opamp_tail"] = {
    **fingers("M6", 12, "nfet", ("D6", "G", "VSS", "VSS")),
    **fingers("M5", 8, "nfet", ("D5", "G", "VSS", "VSS")),
    **fingers("MDUM", 2, "nfet", ("VSS", "VSS", "VSS", "VSS")),
}
MATCHED = ("diff_pair", "diff_pair_min", "current_mirror_bias", "current_mirror_load", "opamp_pair", "opamp_load", "opamp_tail")

PORTS = {
    "pseudo_resistor": ("A", "B", "VBC", "VDD", "VSS"),
    "guard_ring":      ("D", "G", "S", "VSS"),
    "gain_switch":     ("FB", "R2M", "CHA", "DTOP", "TAP", "GSEL1", "GSEL0", "VDD", "VSS"),
    "pseudo_resistor_chain": ("A", "B", "VBC", "VDD", "VSS"),
    "diff_pair":             ("DA", "DB", "GA", "GB", "CS", "DUM", "VDD", "VSS"),
    "diff_pair_min":         ("DA", "DB", "GA", "GB", "CS", "DUM", "VSS"),
    "current_mirror_bias":   ("G", "D6", "D5", "VSS"),
    "current_mirror_load":   ("G", "D2", "VDD", "VSS"),
    "opamp_pair":            ("DA", "DB", "GA", "GB", "CS", "DUM", "VDD", "VSS"),
    "opamp_load":            ("G", "D2", "VDD", "VSS"),
    "opamp_tail":            ("G", "D6", "D5", "VSS"),
}


def chain_circuit(count):
    """Cell k of a chain joins node k - 1 to node k; the ends are A and B."""
    nodes = ["A"] + [f"N{k}" for k in range(1, count)] + ["B"]
    circuit = {}
    for k in range(1, count + 1):
        left, right, gate, source = nodes[k - 1], nodes[k], f"G{k}", f"S{k}"
        circuit[f"PA{k}"] = ("pfet", (left, gate, source, left))
        circuit[f"PB{k}"] = ("pfet", (right, gate, source, right))
        circuit[f"MCS{k}"] = ("nfet", (gate, "VBC", "VSS", "VSS"))
        circuit[f"MBI{k}"] = ("nfet", ("VDD", source, gate, gate))
    return circuit


# A chain of eight cells makes 200 MOhm, so one cell must reach 25 MOhm.
CELL_SHARE = 25e6
# At the crossing, the current the cell draws from its ends at 0 V across
# stays below this share of the current that 1 mV across drives through it.
END_LEAK = 0.01


def mismatches(text, cell, circuit):
    """Every way the subcircuit's devices differ from the circuit, as sentences."""
    listed = devices(text, cell)
    found = []
    for name in sorted(set(listed) - set(circuit)):
        found.append(f"{cell} holds {name}, which the circuit lacks")
    for name, (kind, nets) in circuit.items():
        if name not in listed:
            found.append(f"{cell} lacks {name}")
            continue
        drawn_nets, model, _ = listed[name]
        if model != sky130.MODELS[kind]:
            found.append(f"{name} is a {model}, not a {sky130.MODELS[kind]}")
        if drawn_nets != nets:
            found.append(f"{name} sits on {' '.join(drawn_nets)}, not {' '.join(nets)}")
    return found


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("terminals")
    cells, _ = read(DESIGN)
    wanted = [name for name, cell in cells.items() if cell_circuit(cell) is not None]
    build(DESIGN, "sky130", out, wanted)
    return {name: (out / "spice" / f"{name}.spice").read_text() for name in wanted}


def cell_circuit(cell):
    if cell.name in MATCHED:
        return cell.name
    return {PseudoResistor: "pseudo_resistor", GuardRing: "guard_ring", GainSwitch: "gain_switch",
            PseudoResistorChain: "pseudo_resistor_chain"}.get(type(cell))


def circuit_of(cell):
    key = cell_circuit(cell)
    return chain_circuit(cell.cells) if key == "pseudo_resistor_chain" else CIRCUITS[key]


def transistor_cells():
    """Every cell of the description drawn from a list of transistors."""
    cells, _ = read(DESIGN)
    return [name for name, cell in cells.items() if isinstance(cell, Primitive)]


# ---- terminals -----------------------------------------------------------------
def test_every_transistor_cell_is_pinned(netlists):
    names = transistor_cells()
    assert {"pseudo_resistor", "pseudo_resistor_min", "guard_ring", "pseudo_resistor_chain", "gain_switch", *MATCHED} <= set(names)
    assert set(names) <= set(netlists), "cells with no circuit to pin them: " + ", ".join(sorted(set(names) - set(netlists)))


@pytest.mark.parametrize("name", transistor_cells())
def test_terminals_match_circuit(netlists, name):
    cells, _ = read(DESIGN)
    key = cell_circuit(cells[name])
    text = netlists[name]
    assert mismatches(text, name, circuit_of(cells[name])) == []
    head = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
    assert tuple(head[2:]) == PORTS[key]


def swap_mbi(text):
    """The pseudo-resistor netlist with MBI's gate and drain swapped: its gate on VDD."""
    line = next(line for line in text.splitlines() if line.startswith("XMBI "))
    words = line.split()
    words[1], words[2] = words[2], words[1]
    return text.replace(line, " ".join(words))


def test_swapped_bias_device_is_refused(netlists):
    swapped = swap_mbi(netlists["pseudo_resistor"])
    assert mismatches(swapped, "pseudo_resistor", CIRCUITS["pseudo_resistor"]) == [
        "MBI sits on S VDD G G, not VDD S G G"]


def test_chain_with_crossed_cells_is_refused(netlists):
    """Cell 3 wired to the nodes of cell 4 must not pass."""
    text = netlists["pseudo_resistor_chain"]
    line = next(line for line in text.splitlines() if line.startswith("XPB3 "))
    crossed = text.replace(line, line.replace("XPB3 N3 G3 S3 N3", "XPB3 N4 G3 S3 N4"))
    assert mismatches(crossed, "pseudo_resistor_chain", chain_circuit(8)) == ["PB3 sits on N4 G3 S3 N4, not N3 G3 S3 N3"]


def test_swapped_switch_gates_are_refused(netlists):
    text = netlists["gain_switch"]
    first = next(line for line in text.splitlines() if line.startswith("XMNT2M "))
    second = next(line for line in text.splitlines() if line.startswith("XMNT200M "))
    swapped = text.replace(first, first.replace(" S2M ", " S200M ")).replace(second, second.replace(" S200M ", " S2M "))
    assert mismatches(swapped, "gain_switch", CIRCUITS["gain_switch"]) == [
        "MNT2M sits on R2M S200M FB VSS, not R2M S2M FB VSS",
        "MNT200M sits on CHA S2M FB VSS, not CHA S200M FB VSS"]


def size_mismatches(text, cell, sizes):
    """Every device whose W, L and fingers differ from sizes, as sentences."""
    listed = devices(text, cell)
    found = []
    for name, wanted in sizes.items():
        if name not in listed:
            found.append(f"{cell} lacks {name}")
            continue
        params = listed[name][2]
        drawn = tuple(params.get(key) for key in ("W", "L", "nf"))
        if drawn != wanted:
            found.append(f"{name} is W={drawn[0]} L={drawn[1]} nf={drawn[2]}, not W={wanted[0]} L={wanted[1]} nf={wanted[2]}")
    return found


def test_switch_sizes_match(netlists):
    assert size_mismatches(netlists["gain_switch"], "gain_switch", SWITCH_SIZES) == []


def test_narrow_divider_gate_is_refused(netlists):
    text = netlists["gain_switch"]
    line = next(line for line in text.splitlines() if line.startswith("XMPT1G "))
    narrow = text.replace(line, line.replace("W=21 ", "W=2 ").replace("nf=3", "nf=1"))
    assert size_mismatches(narrow, "gain_switch", SWITCH_SIZES) == ["MPT1G is W=2.0 L=0.5 nf=1.0, not W=21.0 L=0.5 nf=3"]
    assert size_mismatches(text.replace(line, ""), "gain_switch", SWITCH_SIZES) == ["gain_switch lacks MPT1G"]


def test_pair_finger_on_the_wrong_gate_is_refused(netlists):
    text = netlists["diff_pair"]
    line = next(line for line in text.splitlines() if line.startswith("XMB_3 "))
    crossed = text.replace(line, line.replace(" GB ", " GA "))
    assert mismatches(crossed, "diff_pair", CIRCUITS["diff_pair"]) == ["MB_3 sits on DB GA CS CS, not DB GB CS CS"]


def test_mirror_dummy_off_its_rail_is_refused(netlists):
    text = netlists["current_mirror_bias"]
    line = next(line for line in text.splitlines() if line.startswith("XMDUM_2 "))
    loose = text.replace(line, line.replace("XMDUM_2 VSS VSS", "XMDUM_2 VSS G"))
    assert mismatches(loose, "current_mirror_bias", CIRCUITS["current_mirror_bias"]) == [
        "MDUM_2 sits on VSS G VSS VSS, not VSS VSS VSS VSS"]


def test_missing_and_extra_devices_are_refused(netlists):
    text = netlists["guard_ring"]
    line = next(line for line in text.splitlines() if line.startswith("XM1 "))
    assert mismatches(text.replace(line, ""), "guard_ring", CIRCUITS["guard_ring"]) == ["guard_ring lacks M1"]
    extra = text.replace(line, line + "\n" + line.replace("XM1 ", "XM2 "))
    assert mismatches(extra, "guard_ring", CIRCUITS["guard_ring"]) == ["guard_ring holds M2, which the circuit lacks"]
    pfet = text.replace(sky130.MODELS["nfet"], sky130.MODELS["pfet"])
    assert mismatches(pfet, "guard_ring", CIRCUITS["guard_ring"]) == [
        f"M1 is a {sky130.MODELS['pfet']}, not a {sky130.MODELS['nfet']}"]


# ---- the cell in ngspice ------------------------------------------------------
def renamed(text, name, cell="pseudo_resistor"):
    return text.replace(f".subckt {cell} ", f".subckt {name} ").replace(f".ends {cell}", f".ends {name}")


def variants(text, smallest):
    """The built cells and three broken ones, each a subcircuit of its own name."""
    lines = text.splitlines()
    pb = next(line for line in lines if line.startswith("XPB "))
    return {
        "built":   renamed(text, "cell_built"),
        "min":     renamed(smallest, "cell_min", "pseudo_resistor_min"),
        "swapped": renamed(swap_mbi(text), "cell_swapped"),
        "open":    renamed(text.replace(pb, pb.replace("XPB B ", "XPB NC ", 1)), "cell_open"),
        "shorted": renamed(text.replace(pb, pb + "\nRSHORT A B 1"), "cell_shorted"),
    }


def sweep(tmp_path, cells):
    """{variant: [(VBC, small-signal R, current from A at 0 V across)]} at tt, A and B at 1.65 V."""
    body = ["VDD vdd 0 3.3", "VBC vbc 0 0", "VB b 0 1.65"]
    control = ["set wr_singlescale", "dc vbc 0 1.5 0.01"]
    for name in cells:
        body += [f"VZERO_{name} zero_{name} 0 1.65", f"VSTEP_{name} step_{name} 0 1.651",
                 f"XZERO_{name} zero_{name} b vbc vdd 0 cell_{name}",
                 f"XSTEP_{name} step_{name} b vbc vdd 0 cell_{name}"]
        control += [f"let r_{name} = 0.001 / (i(vzero_{name}) - i(vstep_{name}))",
                    f"let leak_{name} = -i(vzero_{name})",
                    f"wrdata {name}.txt r_{name} leak_{name}"]
    body.append(".options reltol=1e-5 abstol=1e-15 vntol=1e-8")
    stdout = simulate(tmp_path, "pseudo-resistor cell resistance against VBC", "\n".join(cells.values()) + "\n",
                      body, control)
    found = {}
    for name in cells:
        path = tmp_path / f"{name}.txt"
        assert path.is_file(), f"ngspice wrote no {path.name}: " + stdout[-2000:]
        rows = [tuple(float(word) for word in line.split()) for line in path.read_text().splitlines() if line.strip()]
        assert len(rows) == 151 and all(len(row) == 3 for row in rows), path.read_text()[:500]
        found[name] = rows
    return found


def verdict(rows):
    """None when R falls through the cell's share without loading its ends, else the reason."""
    first, last = rows[0][1], rows[-1][1]
    if not first > CELL_SHARE:
        return f"R starts at {first:.3g} ohm, not above {CELL_SHARE:.3g}"
    if not last < CELL_SHARE:
        return f"R ends at {last:.3g} ohm, not below {CELL_SHARE:.3g}"
    vbc, r, leak = next(row for row in rows if row[1] < CELL_SHARE)
    signal = 0.001 / r
    if abs(leak) > END_LEAK * signal:
        return f"at VBC {vbc:.2f} V the cell draws {leak:.3g} A from its ends, against {signal:.3g} A of signal"
    return None


@pytest.fixture(scope="module")
def simulated(netlists, tmp_path_factory):
    cells = variants(netlists["pseudo_resistor"], netlists["pseudo_resistor_min"])
    return sweep(tmp_path_factory.mktemp("cell_sim"), cells)


@pytest.mark.parametrize("variant", ["built", "min"])
def test_cell_falls_through_its_share(simulated, variant):
    assert verdict(simulated[variant]) is None


@pytest.mark.parametrize("variant, reason", [
    ("open", "R ends at"),
    ("shorted", "R starts at"),
    ("swapped", "draws"),
])
def test_broken_cells_fail(simulated, variant, reason):
    found = verdict(simulated[variant])
    assert found is not None and reason in found, found


# ---- the verdict on made-up sweeps ------------------------------------------------
def test_verdict_limits():
    above, below = CELL_SHARE * 1.001, CELL_SHARE * 0.999
    assert verdict([(0.0, above, 0.0), (1.0, below, 0.0)]) is None
    assert verdict([(0.0, CELL_SHARE, 0.0), (1.0, below, 0.0)]).startswith("R starts at")
    assert verdict([(0.0, above, 0.0), (1.0, CELL_SHARE, 0.0)]).startswith("R ends at")
    signal = 0.001 / below
    assert verdict([(0.0, above, 0.0), (1.0, below, 0.999 * END_LEAK * signal)]) is None
    assert "draws" in verdict([(0.0, above, 0.0), (1.0, below, 1.001 * END_LEAK * signal)])
    assert "draws" in verdict([(0.0, above, 0.0), (1.0, below, -1.001 * END_LEAK * signal)])


# ---- the guard_ring cell in ngspice -------------------------------------------------
def test_guard_ring_device_switches(netlists, tmp_path):
    body = ["VD d 0 0.1", "VG g 0 0", "XM d g 0 0 guard_ring"]
    control = ["op", "let off = -i(vd)", "print off", "alter vg dc = 3.3", "op", "let on = -i(vd)", "print on"]
    stdout = simulate(tmp_path, "guard_ring device on and off", netlists["guard_ring"], body, control)
    off, on = printed(stdout, "off"), printed(stdout, "on")
    # 0.1 V across a 2/1 um nfet: microamps when on, picoamps or less when off.
    assert on > 1e-6 and abs(off) < 1e-9, (off, on)
