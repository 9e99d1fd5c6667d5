# ---------------------------------------------------------------------------
# extract/wells.py: well junction perimeters for extracted benches
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from ..checks.ring import CheckError, encloses, read_guards, read_layout, to_box
from ..kits import UnknownKit, load

SUPPLIES = ("VDD", "VSS")


class WellError(ValueError):
    pass


# ---- junction sidewalls -----------------------------------------------------------
# The kit's diode models, and the model of each kind of well: n-well to substrate
# (anode VSS) and isolated p-well to deep n-well (cathode VDD).
DIODE_FILES = {"sky130": ("sky130A", "libs.tech", "combined", "continuous", "models_diodes.spice")}
MODELS = {
    "sky130": {
        "nwell":  "sky130_fd_pr__model__parasitic__diode_pd2nw",
        "pocket": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    },
}

# ngspice scales the kit diodes with temperature from 27 C; the models' tref is
# not a diode parameter in ngspice.
NOMINAL = 27.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclasses.dataclass(frozen=True)
class Sidewall:
    """The sidewall capacitance terms of a kit diode (tlevc = 1)."""

    model: str
    cjsw: float         # F/um, with the kit's corner factor at its typical value of 1
    factor: str         # the kit parameter that scales cjsw at each corner
    mjsw: float
    php: float          # V
    ctp: float          # 1/K
    tphp: float         # V/K
    fcs: float

    def farads(self, perimeter, reverse, temperature=NOMINAL, factor=1.0):
        """Sidewall capacitance of a perimeter in um at a reverse bias in volts, as ngspice's diode gives it."""
        zero = self.cjsw * factor * perimeter * (1 + self.ctp * (temperature - NOMINAL))
        potential = self.php - self.tphp * (temperature - NOMINAL)
        forward = -reverse
        if forward < self.fcs * potential:
            return zero / (1 - forward / potential) ** self.mjsw
        return zero / (1 - self.fcs) ** (1 + self.mjsw) * (1 - self.fcs * (1 + self.mjsw) + self.mjsw * forward / potential)

    def subckt(self, name):
        """An ngspice capacitor with the same law on the reverse bias v(cathode) - v(anode), and no DC path."""
        potential = f"({self.php:g}-{self.tphp:g}*(temper-{NOMINAL:g}))"
        zero = f"perim*{self.cjsw:.6g}*{self.factor}*(1+{self.ctp:g}*(temper-{NOMINAL:g}))"
        knee = f"{self.fcs:g}*{potential}"
        depleted = f"(1+v(cathode,side)/{potential})^(-{self.mjsw:g})"
        linear = (f"(1-{self.fcs:g})^(-{1 + self.mjsw:g})"
                  f"*(1-{self.fcs * (1 + self.mjsw):g}-{self.mjsw:g}*v(cathode,side)/{potential})")
        return [f".subckt {name} anode cathode perim=0",
                "Vsense anode   side    0",
                f"Cside  side    cathode C='{zero}*(v(cathode,side) > -{knee} ? {depleted} : {linear})'",
                f".ends {name}"]


def diode_file(kit_name, root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise WellError("PDK_ROOT is not set, so the kit's diode models cannot be found")
    if kit_name not in DIODE_FILES:
        raise WellError(f"no junction diodes are known for the kit {kit_name}")
    return Path(root, *DIODE_FILES[kit_name])


def model_lines(text, model, path):
    """The parameter lines of the one .model inside the kit's .subckt model, without comments."""
    lines = [line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    opening = re.compile(rf"\s*\.subckt\s+{re.escape(model)}\s", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if opening.match(line + " ")]
    if len(starts) != 1:
        raise WellError(f"{path}: {len(starts)} subcircuits {model}, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.strip().lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise WellError(f"{path}: {model} has no .ends")
    heads = [index for index, line in enumerate(body) if line.strip().lower().startswith(".model")]
    if len(heads) != 1:
        raise WellError(f"{path}: {model} holds {len(heads)} .model lines, not one")
    parameters = []
    for line in body[heads[0] + 1:]:
        if not line.lstrip().startswith("+"):
            break
        parameters.append(line)
    return parameters


def sidewall(kit_name, kind, root=None):
    """The Sidewall of a kind of well, read from the kit's diode model at run time."""
    path = diode_file(kit_name, root)
    try:
        text = path.read_text()
    except OSError as error:
        raise WellError(f"cannot read the kit's diode models {path}: {error.strerror}") from None
    model = MODELS[kit_name][kind]
    values = {}
    for line in model_lines(text, model, path):
        found = re.match(r"\+\s*(\w+)\s*=\s*([^;]*?)\s*(;.*)?$", line.strip())
        if found:
            name = found[1].lower()
            if name in values:
                raise WellError(f"{path}: {model} sets {name} twice")
            values[name] = found[2]

    def number(name, default=None):
        if name not in values:
            if default is None:
                raise WellError(f"{path}: {model} sets no {name}")
            return default
        if not re.fullmatch(NUMBER, values[name]):
            raise WellError(f"{path}: {model}'s {name} does not read as a number: {values[name]}")
        return float(values[name])

    if number("tlevc") != 1:
        raise WellError(f"{path}: {model} has tlevc {values['tlevc']}, and only tlevc 1 is written")
    scaled = re.fullmatch(rf"\{{\s*({NUMBER})\s*\*\s*1e-0*6\s*\*\s*(\w+)\s*\}}", values.get("cjsw", ""))
    if not scaled:
        raise WellError(f"{path}: {model}'s cjsw does not read as a number times 1e-6 times a corner factor: "
                        f"{values.get('cjsw')}")
    sides = Sidewall(model, float(scaled[1]) * 1e-6, scaled[2], number("mjsw"), number("php"), number("ctp"),
                     number("tphp"), number("fcs", 0.5))
    if not (sides.cjsw > 0 and 0 < sides.mjsw < 1 and sides.php > 0 and 0 < sides.fcs < 1):
        raise WellError(f"{path}: {model}'s sidewall terms are out of range: {sides}")
    return sides


@dataclasses.dataclass(frozen=True)
class Well:
    kind: str           # "nwell" or "pocket"
    net: str
    area: float         # um2
    perimeter: float    # um


# ---- geometry -------------------------------------------------------------------
def merged(layout, cell, kit, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged()


def holder(pieces, box):
    """Index of the piece that wholly holds the box, or None."""
    for index, piece in enumerate(pieces):
        if encloses(piece, box):
            return index
    return None


def label(guard):
    return f"guard {guard['what']} ({guard['kind']} on {guard['net']})"


def one_net(kind, pieces, index, guards):
    """Refuse a piece that wholly holds guards of a kind on two nets."""
    found = {}
    for guard in guards:
        if guard["kind"] == kind and encloses(pieces[index], guard["box"]):
            found.setdefault(guard["net"], guard)
    if len(found) > 1:
        first, second = list(found.values())[:2]
        what = "n-well" if kind == "ntap" else "pocket"
        raise WellError(f"{label(first)} and {label(second)} share one {what}")


def measure(kit, gds_path, guards, cell_name=None):
    """[Well] under the ntap guards off the supplies and the ptap guards in deep n-well pockets."""
    kit = load(kit) if isinstance(kit, str) else kit
    layout, cell = read_layout(gds_path, cell_name)
    nwell = merged(layout, cell, kit, "nwell")
    dnwell = merged(layout, cell, kit, "dnwell")
    wells = list(nwell.each())
    pockets = list((dnwell - nwell).merged().each())
    guards = [dict(guard, box=to_box(kit, guard["area"])) for guard in guards]

    # n-wells on signal nets
    found = {}
    for guard in guards:
        if guard["kind"] != "ntap" or guard["net"] in SUPPLIES:
            continue
        index = holder(wells, guard["box"])
        if index is None:
            raise WellError(f"{label(guard)}: no n-well holds its area")
        one_net("ntap", wells, index, guards)
        if not (db.Region(wells[index]) & dnwell).is_empty():
            raise WellError(f"{label(guard)}: its n-well lies on deep n-well, so its junction is not to the substrate")
        found.setdefault(("nwell", guard["net"]), set()).add(index)

    # pockets of the deep n-wells
    for guard in guards:
        if guard["kind"] != "ptap" or guard["net"] == "VSS":
            continue
        if dnwell.interacting(db.Region(guard["box"])).is_empty():
            continue
        index = holder(pockets, guard["box"])
        if index is None:
            raise WellError(f"{label(guard)}: it lies on deep n-well, but no pocket holds its area")
        one_net("ptap", pockets, index, guards)
        pocket = db.Region(pockets[index])
        rim = pocket.sized(1) - pocket - nwell
        if not rim.is_empty():
            raise WellError(f"{label(guard)}: its pocket reaches the edge of the deep n-well, so it is not isolated")
        found.setdefault(("pocket", guard["net"]), set()).add(index)

    nets = [net for _, net in found]
    twice = sorted({net for net in nets if nets.count(net) > 1})
    if twice:
        raise WellError(f"net {twice[0]} holds both an n-well and a pocket")
    result = []
    for (kind, net), indices in found.items():
        pieces = [(wells if kind == "nwell" else pockets)[index] for index in sorted(indices)]
        area = sum(piece.area() for piece in pieces) * kit.DBU ** 2
        perimeter = sum(piece.perimeter() for piece in pieces) * kit.DBU
        result.append(Well(kind, net, round(area, 6), round(perimeter, 6)))
    return sorted(result, key=lambda well: well.kind != "nwell")


# ---- schematic names ------------------------------------------------------------
@dataclasses.dataclass
class Subcircuit:
    ports: list
    parts: dict         # instance name without its X: (element name, cell)
    nets: set


def read_netlist(path):
    """{name: Subcircuit} of a schematic netlist written by cluster_clamp.netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WellError(f"cannot read {path}: {error.strerror}") from None
    cells, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and current is None and len(words) >= 2:
            current = words[1]
            cells[current] = Subcircuit(words[2:], {}, set(words[2:]))
        elif head == ".ends" and current is not None and words[1:] in ([], [current]):
            current = None
        elif head.startswith("x") and current is not None:
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise WellError(f"{path} line {number}: an instance needs nets and a cell: {line.strip()}")
            cells[current].parts[words[0][1:]] = (words[0], plain[-1])
            cells[current].nets |= set(plain[:-1])
        else:
            raise WellError(f"{path} line {number}: cannot read {line.strip()!r}")
    if current is not None:
        raise WellError(f"{path}: subcircuit {current} has no .ends")
    if not cells:
        raise WellError(f"{path} holds no subcircuit")
    return cells


def deck_name(net, cell, cells, instance, ports):
    """The node by which a deck reaches a net of the cell placed as instance.

    A port of the cell is the deck's own node; an inner net is reached through
    the hierarchy, a part's net (CH_N1) through the part's instance (xdut.xch.n1).
    """
    top = cells[cell]
    if net in top.ports:
        return ports.get(net, net.lower())
    path, name, here = [instance], net, cell
    while True:
        sub = cells[here]
        if name in sub.nets and name not in sub.ports:
            return ".".join(path + [name]).lower()
        part, _, rest = name.partition("_")
        if not rest or part not in sub.parts or sub.parts[part][1] not in cells:
            raise WellError(f"net {net} is not a net of {cell} in the schematic netlist")
        element, child = sub.parts[part]
        if rest in cells[child].ports:
            raise WellError(f"net {net} is port {rest} of {element}, which {cell} names otherwise")
        path.append(element)
        name, here = rest, child


# ---- the include ----------------------------------------------------------------
def stem(node, instance):
    """Parameter stem of a node: xdut.xch.n4 gives xch_n4, in gives in."""
    inner = node[len(instance) + 1:] if node.startswith(instance + ".") else node
    return inner.replace(".", "_")


def include(kit, cell, wells, nodes, instance, vdd, sides):
    """Text of the ngspice include: area and perimeter parameters, one sidewall subcircuit for each
    kind of well, then one sidewall capacitor for each well."""
    lines = [f"* {cell} wells on {kit.NAME}: junction perimeters that Magic's extraction lacks",
             "* Generated by cluster_clamp.extract.wells; do not edit.",
             "* Magic carries the area of each well at 120 aF/um2 and no perimeter. Each well",
             "* below gets the kit diode's sidewall capacitance at its own reverse bias and",
             "* temperature, as a capacitor with no DC path. The kit diode is not used: ngspice",
             "* puts gmin across it, and its series resistance over the 5 nm strip of area that",
             "* a perimeter-only diode needs (about 1e8 S) lost nanoamps of KCL at the gate nodes.",
             "* The deck sets .param wells (1 on extracted netlists, 0 on schematic ones).",
             f"* The cell is placed as {instance}, and its deep n-wells are on node {vdd}."]
    names = [stem(nodes[well.net], instance) for well in wells]
    width = max((len(name) for name in names), default=0) + len("well__perim")
    for well, name in zip(wells, names):
        lines.append(f".param {f'well_{name}_area':{width}s} = {well.area:.6g}")
        lines.append(f".param {f'well_{name}_perim':{width}s} = {well.perimeter:.6g}")

    # sidewall law of each kind
    kinds = sorted({well.kind for well in wells}, key=lambda kind: kind != "nwell")
    for kind in kinds:
        lines.append(f"* {kind}: {sides[kind].model}")
        lines.extend(sides[kind].subckt(f"well_sidewall_{kind}"))

    # one capacitor for each well
    rows = []
    for well, name in zip(wells, names):
        anode, cathode = ("0", nodes[well.net]) if well.kind == "nwell" else (nodes[well.net], vdd)
        rows.append((f"Xwell_{name}", anode, cathode, f"well_sidewall_{well.kind}", f"perim={{wells*well_{name}_perim}}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]) - 1)] if rows else []
    for row in rows:
        lines.append(" ".join([word.ljust(width) for word, width in zip(row, widths)] + [row[-1]]))
    return "\n".join(lines) + "\n"


def write(kit, gds_path, guards_path, netlist_path, out, instance="xdut", vdd="vdd", ports=None, root=None):
    """Measure the wells of a built cell and write the include; [(Well, node)]."""
    kit = load(kit) if isinstance(kit, str) else kit
    if kit.NAME not in MODELS:
        raise WellError(f"no junction diodes are known for the kit {kit.NAME}")
    sides = {kind: sidewall(kit.NAME, kind, root) for kind in MODELS[kit.NAME]}
    cell, guards = read_guards(guards_path, kit.NAME)
    cells = read_netlist(netlist_path)
    if cell not in cells:
        raise WellError(f"{netlist_path} has no subcircuit {cell}")
    ports = dict(ports or {})
    strange = sorted(set(ports) - set(cells[cell].ports))
    if strange:
        raise WellError(f"{cell} has no port {', '.join(strange)}")
    wells = measure(kit, gds_path, guards, cell)
    nodes = {well.net: deck_name(well.net, cell, cells, instance.lower(), ports) for well in wells}
    Path(out).write_text(include(kit, cell, wells, nodes, instance.lower(), vdd, sides))
    return [(well, nodes[well.net]) for well in wells]


# ---- command line -----------------------------------------------------------------
def port_pair(text):
    name, equals, node = text.partition("=")
    if not equals or not name or not node:
        raise argparse.ArgumentTypeError(f"a port is given as NAME=NODE, not {text!r}")
    return name, node


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.extract.wells",
                                     description="Write the well perimeter capacitance that Magic's extraction lacks.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--instance", default="xdut", help="the cell's instance in the deck")
    parser.add_argument("--vdd", default="vdd", help="the deck's node of the deep n-wells")
    parser.add_argument("--port", action="append", type=port_pair, default=[], metavar="NAME=NODE",
                        help="the deck's node on a port of the cell (default: the port's name)")
    parser.add_argument("--out", "-o", required=True)
    parser.add_argument("gds")
    parser.add_argument("guards")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        found = write(args.kit, args.gds, args.guards, args.netlist, args.out, args.instance, args.vdd, dict(args.port))
    except (UnknownKit, CheckError, WellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for well, node in found:
        print(f"{well.kind:6s} {node:16s} {well.area:9.3f} um2 {well.perimeter:8.3f} um")
    print(f"wrote {args.out}: {len(found)} wells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
