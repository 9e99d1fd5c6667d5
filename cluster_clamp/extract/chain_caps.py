# ---------------------------------------------------------------------------
# extract/chain_caps.py: chain capacitance from an extracted netlist
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

from ..blocks.feedback_chain import INSTANCES
from ..description import DescriptionError, read
from ..sizing.chain_rc import FIGURE, SWITCH, ModelError, bench_path, compare


class CapsError(ValueError):
    pass


# ---- netlist ------------------------------------------------------------------

def capacitors(text, cell):
    """[(net, net, farads)] of the C elements inside .subckt cell."""
    found, inside, seen = [], False, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) != 4:
                raise CapsError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise CapsError(f"line {number}: {words[3]!r} is not a capacitance in farads") from None
            if not math.isfinite(value) or value < 0:
                raise CapsError(f"line {number}: {words[3]!r} is not a capacitance in farads")
            found.append((words[1], words[2], value))
    if not seen:
        raise CapsError(f"the netlist holds no .subckt {cell}")
    return found


# ---- chain nets ---------------------------------------------------------------

def chain_nets(cells, prefix, end_a, end_b):
    """Path nodes A, S1, N1, ..., SN, B and the gate nodes, as flat net names."""
    path = [end_a]
    for index in range(1, cells + 1):
        path.append(f"{prefix}s{index}")
        path.append(f"{prefix}n{index}" if index < cells else end_b)
    gates = [f"{prefix}g{index}" for index in range(1, cells + 1)]
    return path, gates


def series(first, second):
    return first * second / (first + second) if first + second > 0 else 0.0


def summary(caps, cells, prefix, end_a, end_b, ground="VSS"):
    """Capacitance of the chain's nodes in fF, by where it goes."""
    path, gates = chain_nets(cells, prefix, end_a, end_b)
    inner = set(path[1:-1])
    ends = {end_a, end_b}
    between = {}
    for first, second, value in caps:
        key = frozenset((first, second))
        between[key] = between.get(key, 0.0) + value
    missing = [net for net in path[1:-1] + gates if not any(net in key for key in between)]
    if missing:
        raise CapsError(f"no capacitor touches the chain nets {', '.join(missing)}: is this the extracted chain?")

    to_ground = to_gates = to_ends = gate_ground = 0.0
    for key, value in between.items():
        nets = set(key)
        if len(nets) != 2:
            continue
        chain_side = nets & inner
        if len(chain_side) == 1:
            other = (nets - chain_side).pop()
            if other in gates:
                to_gates += value
            elif other in ends:
                to_ends += value
            elif other not in inner:
                to_ground += value
        elif not nets & inner and nets & set(gates):
            other = (nets - set(gates))
            if other and not other & ends:
                gate_ground += value

    across = []
    for index in range(cells):
        outer_a, middle, outer_b = path[2 * index], path[2 * index + 1], path[2 * index + 2]
        direct = between.get(frozenset((outer_a, outer_b)), 0.0)
        through = series(between.get(frozenset((outer_a, middle)), 0.0), between.get(frozenset((middle, outer_b)), 0.0))
        across.append(direct + through)
    middle_node = path[2 * (cells // 2)]
    return {
        "c_ground_magic_ff": 1e15 * to_ground,
        "c_to_gates_ff": 1e15 * to_gates,
        "c_to_ends_ff": 1e15 * to_ends,
        "c_gates_ground_ff": 1e15 * gate_ground,
        "c_across_ff": 1e15 * sum(across) / cells,
        "c_middle_well_magic_ff": 1e15 * between.get(frozenset((middle_node, ground)), 0.0),
    }


# ---- figures of the deck ------------------------------------------------------

def figures(text):
    """{name: value} of the 'name = number' lines of a run log; a name printed twice maps to None."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        found[match.group(1)] = None if match.group(1) in found else value
    return found


def logged_figure(logged, name):
    if name not in logged:
        raise CapsError(f"the run log holds no {name} line")
    if logged[name] is None:
        raise CapsError(f"the run log prints {name} more than once")
    return logged[name]


def chain_cells(description, cell):
    cells, _ = read(description)
    if cell not in cells:
        raise CapsError(f"the description has no cell {cell}")
    return cells[cell].part("chain").cells


# The well include's capacitor on N4, read on the DUT's node, against the kit
# diode's perimeter part on a source at VCLAMP, at each VCLAMP of the bench.
SIDEWALL_LABELS = ("v1p0", "v1p65", "v2p3")
SIDEWALL_TOLERANCE = 0.02


def sidewall_check(logged):
    """Lines that hold the include's N4 capacitor to the kit diode, and whether it holds."""
    lines, held = [], True
    for label in SIDEWALL_LABELS:
        added = logged_figure(logged, f"c_n4_added_{label}_ff")
        model = logged_figure(logged, f"c_n4_side_model_{label}_ff")
        if not model > 0:
            raise CapsError(f"the kit diode's perimeter part on N4 reads {model} fF at {label}")
        off = added / model - 1
        lines.append(f"note: the include adds {added:.4g} fF on N4 at {label} against the kit diode's "
                     f"{model:.4g} fF, {100 * off:+.2f} % against a limit of {100 * SIDEWALL_TOLERANCE:g} %")
        held = held and abs(off) <= SIDEWALL_TOLERANCE
    return lines, held


# The RC model is held to the bench at both chain gains and VCLAMP 1.65 V.
COMPARED = {
    "r_chain_200m_ohm": "z_200m_v1p65",
    "cf_200m_ff":       "cf_built_200m_v1p65_ff",
    "f3db_200m_khz":    "f3db_200m_v1p65_khz",
    "ph10k_200m_deg":   "ph10k_200m_v1p65",
    "ph100k_200m_deg":  "ph100k_200m_v1p65",
    "cf_1g_ff":         "cf_built_1g_v1p65_ff",
    "f3db_1g_khz":      "f3db_1g_v1p65_khz",
    "ph10k_1g_deg":     "ph10k_1g_v1p65",
    "ph100k_1g_deg":    "ph100k_1g_v1p65",
}
GAINS = ("200m", "1g")

# The bench sets VBC for 125 MOhm within 0.01 % before it measures 1 GV/A,
# and prints the divider and chain together only, as z_1g.
CHAIN_1G = 125e6


def bench_figures(found, logged):
    """The figures of the run under the RC model's names."""
    figures = {"c_ground_ff": found["c_ground_ff"], "c_across_ff": found["c_across_ff"],
               "r_chain_1g_ohm": CHAIN_1G}
    for name, printed in COMPARED.items():
        figures[name] = logged_figure(logged, printed)
    return figures


def model_check(found, logged, cells):
    """Lines that hold the chain RC model to the bench, and whether it holds."""
    figures = bench_figures(found, logged)
    lines, held = [], True
    for name, bench, model, off, limit, ok in compare(figures, GAINS, cells=cells):
        lines.append(f"rc_{name} = {model:.4f}")
        lines.append(f"note: {name} reads {bench:.4g} on the bench and {model:.4g} in the RC model, "
                     f"{off:+.3g} against a limit of {limit:g}")
        held = held and ok
    model = abs(bench_path(figures, "1g", cells, SWITCH).dc())
    lines.append(f"note: z_1g reads {logged_figure(logged, 'z_1g_v1p65'):.5g} ohm on the bench and "
                 f"{model:.5g} ohm in the RC model, with the chain at {CHAIN_1G:g} ohm")
    return lines, held


# ---- command line -------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="chain capacitance from an extracted feedback_chain netlist")
    parser.add_argument("--netlist", help="the netlist that the bench ran (default: $SIGNOFF_DIR/cells.spice)")
    parser.add_argument("--log", help="the bench's run log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--description", default="designs/clamp.toml")
    parser.add_argument("--cell", default="feedback_chain")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if (not args.netlist or not args.log) and not folder:
        print("error: give --netlist and --log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    netlist = Path(args.netlist or Path(folder) / "cells.spice")
    log = Path(args.log or Path(folder) / "run.log")
    try:
        text = netlist.read_text()
        logged = figures(log.read_text())
        cells = chain_cells(args.description, args.cell)
        instance = next(name for name, field, _ in INSTANCES if field == "chain")
        nets = next(nets for name, field, nets in INSTANCES if field == "chain")
        if "extracted by" not in text:
            print("note: a schematic netlist carries no wiring capacitance; the chain capacitances are not printed")
            return 0
        added = logged_figure(logged, "c_wells_added_ff")
        sidewall_lines, sidewall_held = sidewall_check(logged)
    except (OSError, CapsError, DescriptionError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(sidewall_lines))
    if not sidewall_held:
        print("error: the well include's capacitor on N4 and the kit diode disagree beyond the limit", file=sys.stderr)
        return 1
    try:
        found = summary(capacitors(text, args.cell), cells, f"x{instance.lower()}_", nets["A"].lower(), nets["B"])
    except (CapsError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    found["c_ground_ff"] = found["c_ground_magic_ff"] + added
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    try:
        lines, held = model_check(found, logged, cells)
    except (CapsError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if not held:
        print("error: the chain RC model and the bench disagree beyond the limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
