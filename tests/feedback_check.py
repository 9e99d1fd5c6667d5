# ---------------------------------------------------------------------------
# tests/feedback_check.py: feedback network devices, switches and paths
# ---------------------------------------------------------------------------
import collections

import numpy

from cluster_clamp.blocks.gain_switch import CONDUCTING, GATES
from ngspice_deck import printed, simulate
from spice_flat import renamed, subcircuits

# ---- the network as specified ------------------------------------------------
TOP = "feedback_chain"
PORTS = ("FB", "IN", "VCLAMP", "VBC", "VDD", "VSS", "GSEL1", "GSEL0")
SETTINGS = ((0, 0), (0, 1), (1, 0), (1, 1))

# Setting: the net next to FB on the selected path, and every net joined to FB.
PATHS = {
    (0, 0): ("R2M",  {"R2M"}),
    (0, 1): ("CHA",  {"CHA"}),
    (1, 0): ("DTOP", {"DTOP", "TAP", "CHA"}),
    (1, 1): ("DTOP", {"DTOP", "TAP", "CHA"}),
}
PATH_NETS = ("R2M", "CHA", "DTOP", "TAP")
FB_ENDS   = ("R2M", "CHA", "DTOP")

# Part fields of the network
DIVIDER_DUMMIES = 2
FIELDS = ("switches", "r2m", "chain", "divider", "cf_2m", "cf_200m", "cf_1g")

# Capacitor field: the net it joins to IN.
CAPACITORS = {"cf_2m": "R2M", "cf_200m": "CHA", "cf_1g": "DTOP"}

# Held by sources in the testbench, so no path runs through them.
HELD = {"IN", "VCLAMP", "VBC", "VDD", "VSS", "GSEL1", "GSEL0"}

# ---- limits ------------------------------------------------------------------
# Pieces land on the 5 nm grid, which moves a value by about 0.02 %.
VALUE_TOLERANCE   = 0.001
CURRENT_TOLERANCE = 0.05
TAP_TOLERANCE     = 0.01
# Shares of VDD: a gate below the first is low, above the second high.
LOW_GATE          = 1 / 3
HIGH_GATE         = 2 / 3
# Shares of the FB to IN drive: a joined net sits within the first of FB,
# an open one farther than the second.
JOINED_WITHIN     = 0.1
OPEN_BEYOND       = 0.5

# ---- testbench -----------------------------------------------------------------
SUPPLY = {"VDD": 3.3, "VSS": 0.0, "VCLAMP": 1.65, "IN": 1.65, "FB": 1.7, "VBC": 0.8}
CURRENT = "I(FB)"


# ---- devices -------------------------------------------------------------------
def size(element):
    params = element.params
    return element.model, round(params["W"], 6), round(params["L"], 6), int(params["nf"])


def mos(kit, kind, w, l, fingers=1):
    return kit.MODELS[kind], round(w, 6), round(l, 6), int(fingers)


def expected_transistors(kit, field, part):
    """Counter of (model, W, L, nf) that the switches or the chain must hold."""
    if field == "chain":
        chain = (part.chain_w, part.chain_l, part.chain_fingers)
        return collections.Counter({mos(kit, "pfet", *chain): 2 * part.cells,
                                    mos(kit, "nfet", part.sink_w, part.sink_l): part.cells,
                                    mos(kit, "nfet", part.bias_w, part.bias_l): part.cells})
    # Decode: four inverters and two two-input NORs, so eight of each kind.
    found = collections.Counter({mos(kit, "nfet", part.switch_n_w, part.switch_l): len(GATES) - 1,
                                 mos(kit, "pfet", part.switch_p_w, part.switch_l): len(GATES) - 1})
    found.update({mos(kit, "nfet", part.divider_n_w, part.switch_l, part.divider_fingers): 1,
                  mos(kit, "pfet", part.divider_p_w, part.switch_l, part.divider_fingers): 1})
    found.update({mos(kit, "nfet", part.logic_n_w, part.logic_l): 8,
                  mos(kit, "pfet", part.logic_p_w, part.logic_l): 8})
    return found


def resistor_kinds(kit):
    return {kit.resistor_model(kind, width): (kind, width) for kind in kit.RESISTORS for width in kit.RESISTOR_WIDTHS}


def ohms(kit, element):
    kind, width = resistor_kinds(kit)[element.model]
    return kit.resistor_ohms(kind, width, element.params["L"])


def between(kit, pieces, start, end):
    """Resistance from start to end through the pieces, or None when they do not join them."""
    nets = sorted({net for piece in pieces for net in piece.nets[:2]})
    if start not in nets or end not in nets:
        return None
    index = {net: number for number, net in enumerate(nets)}
    matrix = numpy.zeros((len(nets), len(nets)))
    for piece in pieces:
        a, b = index[piece.nets[0]], index[piece.nets[1]]
        conductance = 1.0 / ohms(kit, piece)
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance
    drive = numpy.zeros(len(nets))
    drive[index[start]], drive[index[end]] = 1.0, -1.0
    volts = numpy.linalg.lstsq(matrix, drive, rcond=None)[0]
    residual = numpy.abs(matrix @ volts - drive).max()
    return None if residual > 1e-6 else float(volts[index[start]] - volts[index[end]])


def off_by(found, wanted, tolerance):
    return found is None or abs(found - wanted) > tolerance * abs(wanted)


def value_misses(what, found, wanted, unit):
    if off_by(found, wanted, VALUE_TOLERANCE):
        shown = "nothing" if found is None else f"{found:.6g} {unit}"
        return [f"{what} reads {shown}, not {wanted:.6g} {unit}"]
    return []


def part_models(kit, field, part):
    if field in ("switches", "chain"):
        return {kit.MODELS["nfet"], kit.MODELS["pfet"]}
    if field in ("r2m", "divider"):
        return {kit.resistor_model(part.kind, part.width)}
    return {kit.MODELS["mim"]}


def device_misses(flat, network, kit):
    """Every way the flattened devices differ from the parts that the description names, as sentences."""
    parts = {field: network.part(field) for field in FIELDS}
    found = []

    # Instances
    placed = collections.Counter(cell for _, cell in {element.within[0] for element in flat if element.within})
    wanted = collections.Counter(part.name for part in parts.values())
    for cell in sorted(set(placed) | set(wanted)):
        if placed[cell] != wanted[cell]:
            found.append(f"{TOP} places {placed[cell]} of {cell}, not {wanted[cell]}")

    # Models of each part
    models = {part.name: part_models(kit, field, part) for field, part in parts.items()}
    members = collections.defaultdict(list)
    for element in flat:
        cell = element.within[0][1] if element.within else TOP
        if element.model in models.get(cell, ()):
            members[cell].append(element)
        else:
            found.append(f"{element.name} in {cell} is a {element.model}, which the description does not ask for")

    # Transistors
    for field in ("switches", "chain"):
        part = parts[field]
        listed = collections.Counter(size(element) for element in members[part.name])
        wanted = expected_transistors(kit, field, part)
        for key in sorted(set(listed) | set(wanted)):
            if listed[key] != wanted[key]:
                found.append(f"{part.name} holds {listed[key]} of {' '.join(map(str, key))}, not {wanted[key]}")
    found += switch_terminal_misses(members[parts["switches"].name])

    # Poly resistors
    for field in ("r2m", "divider"):
        found += [f"{piece.name} has its body on {piece.nets[2]}, not VSS"
                  for piece in members[parts[field].name] if piece.nets[2] != "VSS"]
    found += resistor_misses(kit, members[parts["r2m"].name], parts["r2m"])
    found += divider_misses(kit, members[parts["divider"].name], parts["divider"])

    # Capacitors
    sums = collections.defaultdict(float)
    for cell in {parts[field].name for field in CAPACITORS}:
        for piece in members[cell]:
            sums[frozenset(piece.nets)] += kit.mim_farads(piece.params["W"], piece.params["L"])
    wanted = {frozenset(("IN", net)): parts[field].value for field, net in CAPACITORS.items()}
    for pair in sorted(set(sums) | set(wanted), key=sorted):
        what = f"the capacitance between {' and '.join(sorted(pair))}"
        found += value_misses(what, sums.get(pair), wanted.get(pair, 0.0), "F")
    return found


def resistor_misses(kit, pieces, part):
    """The pieces add up to the value, and in series from R2M to IN."""
    total = sum(ohms(kit, piece) for piece in pieces)
    return (value_misses(f"the pieces of {part.name} together", total, part.value, "ohm")
            + value_misses(f"{part.name} from R2M to IN", between(kit, pieces, "R2M", "IN"), part.value, "ohm"))


def divider_misses(kit, pieces, part):
    """Equal units of equal pieces, units - 1 from DTOP to TAP and one from TAP to VCLAMP, and a dummy at each end.

    A dummy has both ends and its body on VSS.
    """
    found = []
    dummies = [piece for piece in pieces if set(piece.nets) == {"VSS"}]
    if len(dummies) != DIVIDER_DUMMIES:
        found.append(f"{part.name} holds {len(dummies)} dummy pieces, not {DIVIDER_DUMMIES}")
    pieces = [piece for piece in pieces if piece not in dummies]
    lengths = sorted({piece.params["L"] for piece in pieces})
    if len(pieces) % part.units or len(lengths) != 1:
        found.append(f"{part.name} holds {len(pieces)} pieces of lengths {lengths}, "
                     f"not {part.units} units of equal pieces")
    total = sum(ohms(kit, piece) for piece in pieces)
    found += value_misses(f"the pieces of {part.name} together", total, part.units * part.unit, "ohm")
    found += value_misses(f"{part.name} from DTOP to TAP", between(kit, pieces, "DTOP", "TAP"),
                          (part.units - 1) * part.unit, "ohm")
    found += value_misses(f"{part.name} from TAP to VCLAMP", between(kit, pieces, "TAP", "VCLAMP"), part.unit, "ohm")
    return found


def switch_terminal_misses(devices):
    """Each transmission gate of GATES as one nfet and one pfet between its sides, gates and bodies as listed."""
    found = []
    for name, side, path, on, off in GATES:
        for kind, gate, body in (("nfet", on, "VSS"), ("pfet", off, "VDD")):
            matches = [device for device in devices if kind in device.model
                       and {device.nets[0], device.nets[2]} == {side, path}]
            if len(matches) != 1:
                found.append(f"{len(matches)} {kind}s join {side} and {path}, not one ({name})")
                continue
            _, gate_net, _, body_net = matches[0].nets
            if (gate_net.rsplit(".", 1)[-1], body_net) != (gate, body):
                found.append(f"the {name} {kind} has its gate on {gate_net} and body on {body_net}, "
                             f"not {gate} and {body}")
    return found


def bias_misses(flat, network):
    """Every chain sink on VBC and VSS, every follower drain on VDD, with no switch between."""
    chain = network.part("chain")
    nfets = [element for element in flat if element.within and element.within[0][1] == chain.name
             and "nfet" in element.model]
    sinks = [element for element in nfets if element.nets[1:] == ("VBC", "VSS", "VSS")]
    followers = [element for element in nfets if element.nets[0] == "VDD"]
    if len(sinks) != chain.cells or len(followers) != chain.cells:
        return [f"{chain.name} has {len(sinks)} sinks on VBC and VSS and {len(followers)} followers on VDD, "
                f"not {chain.cells} of each"]
    return []


# ---- switches and paths --------------------------------------------------------------
def transmission_gates(flat):
    """{gate name: [devices]} of the transistors whose drain and source are both on signal nets."""
    names = {frozenset((side, path)): name for name, side, path, _, _ in GATES}
    signal = {"FB", *PATH_NETS}
    found = collections.defaultdict(list)
    for element in flat:
        if "fet" in element.model and {element.nets[0], element.nets[2]} <= signal and element.nets[0] != element.nets[2]:
            pair = frozenset((element.nets[0], element.nets[2]))
            found[names.get(pair, "between " + " and ".join(sorted(pair)))].append(element)
    return dict(found)


def gate_level(volts, vdd):
    if volts < LOW_GATE * vdd:
        return "low"
    if volts > HIGH_GATE * vdd:
        return "high"
    return None


def conducting(gates, readings, vdd):
    """(names of the gates that conduct, misses) from the gate voltages."""
    names, found = set(), []
    for name, devices in sorted(gates.items()):
        for device in devices:
            volts = readings[device.nets[1]]
            level = gate_level(volts, vdd)
            if level is None:
                found.append(f"the gate of {device.name} sits at {volts:.3f} V, neither low nor high")
            elif level == ("high" if "nfet" in device.model else "low"):
                names.add(name)
    return names, found


def joined(flat, gates, names):
    """Nets reached from FB through conducting gates and poly resistors, held nets aside."""
    edges = [device for name in names for device in gates[name]]
    edges += [element for element in flat if "_po_" in element.model]
    reached, frontier = {"FB"}, ["FB"]
    while frontier:
        net = frontier.pop()
        for element in edges:
            ends = (element.nets[0], element.nets[2]) if "fet" in element.model else element.nets[:2]
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in reached:
                    reached.add(other)
                    if other not in HELD:
                        frontier.append(other)
    return reached


def neighbours(gates, names):
    """Nets that a conducting element joins to FB directly."""
    found = set()
    for name in names:
        for device in gates[name]:
            ends = {device.nets[0], device.nets[2]}
            if "FB" in ends:
                found |= ends - {"FB"}
    return found


def current_miss(amps, drive, ohms):
    wanted = drive / ohms
    if off_by(amps, wanted, CURRENT_TOLERANCE):
        return f"{amps:.4g} A flows from FB, not {wanted:.4g} A within {CURRENT_TOLERANCE:.0%}"
    return None


def tap_miss(tap, top, clamp, units):
    wanted = (top - clamp) / units
    if wanted == 0 or off_by(tap - clamp, wanted, TAP_TOLERANCE):
        return f"TAP sits {1e3 * (tap - clamp):.4f} mV above VCLAMP, not {1e3 * wanted:.4f} mV within {TAP_TOLERANCE:.0%}"
    return None


def end_misses(readings, near):
    """Each FB end joined to FB sits at FB, and each open one well away from it."""
    drive = readings["FB"] - readings["IN"]
    found = []
    for net in FB_ENDS:
        apart = abs(readings[net] - readings["FB"])
        if net == near and apart > JOINED_WITHIN * abs(drive):
            found.append(f"{net} sits {1e3 * apart:.3f} mV from FB although its path is selected")
        if net != near and apart < OPEN_BEYOND * abs(drive):
            found.append(f"{net} sits {1e3 * apart:.3f} mV from FB although its path is open")
    return found


def setting_misses(setting, flat, readings, network):
    """Every way the operating point at one GSEL setting differs from the specified paths, as sentences."""
    gates = transmission_gates(flat)
    names, found = conducting(gates, readings, readings["VDD"])
    wanted = set(CONDUCTING[setting])
    if names != wanted:
        found.append(f"{' '.join(sorted(names)) or 'no gate'} conduct, not {' '.join(sorted(wanted))}")
    near, paths = PATHS[setting]
    reached = joined(flat, gates, names) & set(PATH_NETS)
    if reached != paths:
        found.append(f"FB reaches {' '.join(sorted(reached)) or 'no path net'}, not {' '.join(sorted(paths))}")
    ends = neighbours(gates, names)
    if ends != {near}:
        found.append(f"FB is joined directly to {' '.join(sorted(ends)) or 'nothing'}, not {near}")
    found += end_misses(readings, near)
    drive = readings["FB"] - readings["IN"]
    if setting == (0, 0):
        found.append(current_miss(readings[CURRENT], drive, network.part("r2m").value))
    if setting[0] == 1:
        found.append(tap_miss(readings["TAP"], readings["DTOP"], readings["VCLAMP"], network.part("divider").units))
    return [miss for miss in found if miss]


# ---- ngspice ----------------------------------------------------------------
def node(label, net):
    """The ngspice name of a flattened net of the network placed as XFC_label."""
    if net == "FB":
        return f"fb_{label}"
    return net.lower() if net in PORTS else f"xfc_{label}.{net.lower()}"


def operating_points(folder, networks):
    """{label: {setting: {net or I(FB): value}}} from one .op at tt per GSEL setting.

    networks maps a label to the netlist text and its flattened devices. Every
    network gets its own subcircuit names and FB source, and shares the others.
    """
    cells, body, reads = [], [], {}
    for label, (text, flat) in networks.items():
        if subcircuits(text).get(TOP) != PORTS:
            raise ValueError(f"{label}: {TOP} must have the ports {' '.join(PORTS)}, in this order")
        cells.append(renamed(text, f"_{label}"))
        nets = sorted({"FB", "IN", "VDD", "VCLAMP", *PATH_NETS}
                      | {device.nets[1] for devices in transmission_gates(flat).values() for device in devices})
        reads[label] = nets
        ports = [node(label, port) for port in PORTS]
        body += [f"XFC_{label} {' '.join(ports)} {TOP}_{label}", f"VFB_{label} fb_{label} 0 {SUPPLY['FB']}"]
    body += [f"V{port} {port.lower()} 0 {volts}" for port, volts in SUPPLY.items() if port != "FB"]
    body += ["VGSEL1 gsel1 0 0", "VGSEL0 gsel0 0 0"]

    control = ["set numdgt=10"]
    for setting in SETTINGS:
        tag = "".join(map(str, setting))
        control += [f"alter vgsel1 dc = {SUPPLY['VDD'] * setting[0]}",
                    f"alter vgsel0 dc = {SUPPLY['VDD'] * setting[1]}", "op"]
        for label, nets in reads.items():
            control += [f"let {label}_{tag}_current = -i(vfb_{label})", f"print {label}_{tag}_current"]
            for index, net in enumerate(nets):
                control += [f"let {label}_{tag}_{index} = v({node(label, net)})", f"print {label}_{tag}_{index}"]
    stdout = simulate(folder, "feedback network at each gain setting", "\n\n".join(cells), body, control)

    found = {}
    for label, nets in reads.items():
        found[label] = {}
        for setting in SETTINGS:
            tag = "".join(map(str, setting))
            readings = {net: printed(stdout, f"{label}_{tag}_{index}") for index, net in enumerate(nets)}
            readings[CURRENT] = printed(stdout, f"{label}_{tag}_current")
            found[label][setting] = readings
    return found
