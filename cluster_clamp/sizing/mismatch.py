# ---------------------------------------------------------------------------
# sizing/mismatch.py: chain and gain spread from the kit's matching
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import description
from ..kits import UnknownKit, load

# Combined model folder of each kit under $PDK_ROOT.
MODEL_FOLDERS = {"sky130": ("sky130A", "libs.tech", "combined")}

# Typical corner of the sign-off configuration.
SUPPLY = 3.3
KELVIN = 300.15
BOLTZMANN_OVER_Q = 8.617333e-5

# Chains in parallel in the gain-bias replica.
REPLICA_CHAINS = 4

# 1 GV/A divider ratio, as the bench's gain figures take it
DIVIDER_RATIO = 8

BENCH = Path(__file__).resolve().parents[2] / "benches" / "chain_mismatch.sp"
BENCH_PARAMS = ("vclamp", "drop", "target", "step")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MismatchError(ValueError):
    pass


# ===========================================================================
# Matching coefficients from the kit's model files
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Matching:
    """Local mismatch terms of the kit, sigma = coefficient / sqrt(area) with sizes in um."""

    threshold: dict          # MOS model: V um
    resistor_body: float     # relative, um
    resistor_head: float     # relative, um^0.5
    resistor_model: str
    folder: Path

    def sigma_vt(self, model, w, l, mult=1):
        if model not in self.threshold:
            raise MismatchError(f"no threshold matching was read for {model}")
        return self.threshold[model] / math.sqrt(w * l * mult)


def model_folder(kit_name, root=None):
    """The kit's combined SPICE model folder; UnknownKit for a kit this project lacks."""
    load(kit_name)
    if kit_name not in MODEL_FOLDERS:
        raise MismatchError(f"kit {kit_name} names no mismatch model folder")
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set, so the kit's mismatch models cannot be found")
    folder = Path(root, *MODEL_FOLDERS[kit_name])
    if not folder.is_dir():
        raise MismatchError(f"the kit's model folder {folder} does not exist")
    return folder


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"cannot read the kit's model file {path}: {error.strerror}") from None


def live_lines(text):
    """Lines of a SPICE file without its comment lines."""
    return [line for line in text.splitlines() if not line.lstrip().startswith("*")]


def section(text, opening, closing, path):
    """The lines from the first line that opens with `opening` to the next `closing` line."""
    lines = live_lines(text)
    for start, line in enumerate(lines):
        if re.match(r"\s*" + r"\s+".join(map(re.escape, opening.split())) + r"(\s|$)", line, re.IGNORECASE):
            for end in range(start + 1, len(lines)):
                if lines[end].strip().lower().startswith(closing):
                    return lines[start:end]
            raise MismatchError(f"{path}: '{opening}' has no closing {closing}")
    raise MismatchError(f"{path}: no '{opening}' found")


def global_value(text, name, path):
    """A number from a '+ name = value' line of the global parameters."""
    found = [line for line in live_lines(text) if re.match(rf"\+\s*{re.escape(name)}\s*=", line)]
    if not found:
        raise MismatchError(f"{path}: no parameter {name}")
    if len(found) > 1:
        raise MismatchError(f"{path}: {name} is set {len(found)} times")
    value = re.match(rf"\+\s*{re.escape(name)}\s*=\s*({NUMBER})\s*(;.*)?$", found[0].strip())
    if not value:
        raise MismatchError(f"{path}: {name} does not read as a number: {found[0].strip()}")
    return float(value[1])


def unit_gauss(call, path):
    """The standard deviation of AGAUSS(nominal, variation, sigmas), which must be centred on 0."""
    numbers = re.fullmatch(rf"AGAUSS\(\s*({NUMBER})\s*,\s*({NUMBER})\s*,\s*({NUMBER})\s*\)", call, re.IGNORECASE)
    if not numbers or float(numbers[1]) != 0 or float(numbers[3]) <= 0:
        raise MismatchError(f"{path}: cannot read the mismatch draw {call}")
    return float(numbers[2]) / float(numbers[3])


def mismatch_term(lines, coefficient, area, path, where):
    """Unit sigma of the one term coefficient*mismatch_factor*MC_MM_SWITCH*AGAUSS(..)/sqrt(area)."""
    body = " ".join(lines)
    terms = re.findall(r"(\w+)\*mismatch_factor\*MC_MM_SWITCH\*(AGAUSS\([^)]*\))/sqrt\(([^)]*)\)",
                       body.replace(" ", ""), re.IGNORECASE)
    switched = len(re.findall(r"MC_MM_SWITCH", body, re.IGNORECASE))
    if switched != len(terms):
        raise MismatchError(f"{path}: {where} holds a mismatch term of a form this model does not read")
    chosen = [term for term in terms if term[0] == coefficient]
    if len(chosen) != 1:
        raise MismatchError(f"{path}: {where} has {len(chosen)} terms on {coefficient}, not one")
    if chosen[0][2].replace(" ", "").lower() != area:
        raise MismatchError(f"{path}: {where} scales {coefficient} by 1/sqrt({chosen[0][2]}), not 1/sqrt({area})")
    return unit_gauss(chosen[0][1], path), [term[0] for term in terms]


def matching(kit_name, root=None):
    """Threshold and resistor matching of the kit, read from its files at run time."""
    kit = load(kit_name)
    folder = model_folder(kit_name, root)
    library_path = folder / "sky130.lib.spice"
    global_path = folder / "continuous" / "models_global.spice"
    fet_path = folder / "continuous" / "models_fet.spice"
    resistor_path = folder / "continuous" / "models_resistors.spice"
    library, globals_text = read_text(library_path), read_text(global_path)
    fets, resistors = read_text(fet_path), read_text(resistor_path)

    # sizes are in um only under the kit's scale option
    if not any(re.match(r"\s*\.option\s+scale\s*=\s*1(\.0)?u\s*$", line, re.IGNORECASE) for line in live_lines(globals_text)):
        raise MismatchError(f"{global_path}: no '.option scale=1.0u', so W and L would not be in um")

    # the mismatch corner switches the draw on at a factor read from the library
    corner = section(library, ".lib tt_mm", ".endl", library_path)
    factors = {}
    for line in corner:
        found = re.match(rf"\s*\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", line)
        if found:
            factors[found[1].lower()] = float(found[2])
    if factors.get("mc_mm_switch") != 1 or "mismatch_factor" not in factors:
        raise MismatchError(f"{library_path}: the tt_mm section does not set MC_MM_SWITCH=1 and mismatch_factor")
    factor = factors["mismatch_factor"]

    threshold = {}
    for kind in ("nfet", "pfet"):
        model = kit.MODELS[kind]
        lines = section(fets, f".subckt {model}", ".ends", fet_path)
        coefficient = f"sw_mm_vth0_{model}"
        delvto = [line for line in lines if re.match(r"\s*\+\s*delvto\s*=", line, re.IGNORECASE)]
        if len(delvto) != 1:
            raise MismatchError(f"{fet_path}: {model} has {len(delvto)} delvto lines, not one")
        unit, _ = mismatch_term(delvto, coefficient, "l*w*mult", fet_path, f"the delvto of {model}")
        _, terms = mismatch_term(lines, coefficient, "l*w*mult", fet_path, model)
        if set(terms) != {coefficient}:
            raise MismatchError(f"{fet_path}: {model} draws mismatch on {', '.join(sorted(set(terms) - {coefficient}))} too")
        threshold[model] = global_value(globals_text, coefficient, global_path) * factor * unit

    model = "sky130_fd_pr__res_xhigh_po"
    lines = section(resistors, f".subckt {model}", ".ends", resistor_path)
    body_name, head_name = f"sw_mm_{model}", "sw_mm_sky130_fd_pr__res_generic_po_head"
    body_unit, _ = mismatch_term(lines, body_name, "w*l*mult", resistor_path, model)
    head_unit, terms = mismatch_term(lines, head_name, "w*mult", resistor_path, model)
    if set(terms) != {body_name, head_name}:
        raise MismatchError(f"{resistor_path}: {model} draws mismatch on {', '.join(sorted(set(terms) - {body_name, head_name}))} too")
    return Matching(threshold,
                    global_value(globals_text, body_name, global_path) * factor * body_unit,
                    global_value(globals_text, head_name, global_path) * factor * head_unit,
                    model, folder)


# ===========================================================================
# Cell bias in ngspice
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Bias:
    """A lone cell at the chain's current and drop per cell.

    slopes are gm/Id of PA, PB, MBI and MCS (1/V); shares are the parts of the
    cell's drop across PA and PB; ratio is incremental over chord resistance.
    """

    slopes: dict
    shares: dict
    ratio: float
    vbc: float
    vc: float
    sink: float

    def factor(self, name):
        """The subthreshold factor n of a device, from gm/Id = 1 / (n UT)."""
        return 1 / (self.slopes[name] * BOLTZMANN_OVER_Q * KELVIN)


def bench_params(path=BENCH):
    """The bench's .param values that the prediction shares with it."""
    found = {}
    for line in live_lines(read_text(path)):
        value = re.match(rf"\s*\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", line, re.IGNORECASE)
        if value:
            found[value[1].lower()] = float(value[2])
    missing = [name for name in BENCH_PARAMS if name not in found]
    if missing:
        raise MismatchError(f"{path}: no .param {', '.join(missing)}")
    return found


def printed(stdout, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", stdout, re.MULTILINE)
        if len(found) != 1:
            raise MismatchError(f"{where}: ngspice printed {len(found)} values of {name}, not one")
        values[name] = float(found[0])
    return values


def bias(cell, kit_name, bench=None, root=None):
    """The operating point of one cell of the chain at the replica's current per chain."""
    kit = load(kit_name)
    folder = model_folder(kit_name, root)
    bench = bench or bench_params()
    drop = bench["drop"] / cell.cells
    current = bench["drop"] / bench["target"]
    single = cell.single()
    models = {"PA": kit.MODELS["pfet"], "PB": kit.MODELS["pfet"], "MBI": kit.MODELS["nfet"], "MCS": kit.MODELS["nfet"]}

    names = []
    reads = []
    for device, model in models.items():
        for value in ("gm", "id"):
            names.append(f"{device.lower()}_{value}")
            reads += [f"let {names[-1]} = abs(@m.xcell.x{device.lower()}.m{model}[{value}])", f"print {names[-1]}"]
    lines = [
        f"* {single.name} at {current:g} A and {drop:g} V",
        f".lib {folder / 'sky130.lib.spice'} tt",
        single.subckt(kit).text(),
        ".options reltol=1e-6 abstol=1e-16 vntol=1e-9",
        f"VDD vdd 0 {SUPPLY}",
        f"VCL b 0 {bench['vclamp']}",
        f"VA a b {drop}",
        "VBC vbc 0 0.8",
        f"XCELL a b vbc vdd 0 {single.name}",
        ".control",
        "set num_threads=1",
        "dc vbc 0.3 1.8 0.002",
        f"let level = ln(abs(i(va)) / {current})",
        "meas dc found_vbc when level=0 cross=1",
        "alter vbc dc = $&found_vbc",
        "op",
        "let cell_current = -i(va)",
        "let share_pa = (v(a) - v(xcell.s)) / (v(a) - v(b))",
        "let share_pb = (v(xcell.s) - v(b)) / (v(a) - v(b))",
        "let cell_vc = v(xcell.s) - v(xcell.g)",
        "print cell_current", "print share_pa", "print share_pb", "print cell_vc",
        *reads,
        f"alter va dc = {drop * 1.01}",
        "op",
        "let wider_current = -i(va)",
        "print wider_current",
        ".endc",
        ".end",
    ]
    with tempfile.TemporaryDirectory() as work:
        deck = Path(work, "bias.sp")
        deck.write_text("\n".join(lines) + "\n")
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MismatchError(f"ngspice did not run the bias deck: {error}") from None
    where = f"bias of {single.name}"
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE):
        raise MismatchError(f"{where}: ngspice failed:\n{(result.stdout + result.stderr)[-2000:]}")
    values = printed(result.stdout, ["found_vbc", "cell_current", "share_pa", "share_pb", "cell_vc", "wider_current", *names], where)
    if abs(values["cell_current"] / current - 1) > 1e-3:
        raise MismatchError(f"{where}: the cell carries {values['cell_current']:g} A, not {current:g} A")
    slopes = {device: values[f"{device.lower()}_gm"] / values[f"{device.lower()}_id"] for device in models}
    ratio = math.log(1.01) / math.log(values["wider_current"] / values["cell_current"])
    return Bias(slopes, {"PA": values["share_pa"], "PB": values["share_pb"]}, ratio,
                values["found_vbc"], values["cell_vc"], values["mcs_id"])


# ===========================================================================
# Prediction
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Prediction:
    """sigma(ln R) of one cell from each device, and of the chain, the replica and the gain."""

    sigma_vt: dict
    parts: dict
    cell: float
    chain: float
    replica: float
    divider: float
    cells: int

    @property
    def gain_chains(self):
        return math.hypot(self.chain, self.replica)

    @property
    def gain(self):
        return math.hypot(self.chain, self.replica, self.divider)

    def dominant(self):
        return largest(self.parts)


def largest(parts):
    """The name of the largest part; equal leaders are refused, as neither can be named."""
    ordered = sorted(parts.items(), key=lambda item: item[1], reverse=True)
    if not ordered:
        raise MismatchError("there are no parts to compare")
    if len(ordered) > 1 and math.isclose(ordered[0][1], ordered[1][1], rel_tol=1e-9):
        raise MismatchError(f"{ordered[0][0]} and {ordered[1][0]} contribute equally")
    return ordered[0][0]


def cell_parts(sigma_vt, operating):
    """sigma(ln R) of one cell from each device.

    Each pfet moves its own share of R by its gm/Id times its threshold step, and Vc
    moves both shares. Vc = Vgs(MBI) at the sink current, so MBI moves Vc by its own
    threshold step and MCS by (gm/Id of MCS) / (gm/Id of MBI) times its step, which
    is n UT dI/I in weak inversion. The chain is driven by a current, so the result
    is scaled by the incremental over chord resistance of the cell.
    """
    slopes, shares, ratio = operating.slopes, operating.shares, operating.ratio
    gate = shares["PA"] * slopes["PA"] + shares["PB"] * slopes["PB"]
    return {
        "PA": ratio * shares["PA"] * slopes["PA"] * sigma_vt["PA"],
        "PB": ratio * shares["PB"] * slopes["PB"] * sigma_vt["PB"],
        "MBI": ratio * gate * sigma_vt["MBI"],
        "MCS": ratio * gate * slopes["MCS"] / slopes["MBI"] * sigma_vt["MCS"],
    }


def divider_sigma(divider, kit, coefficients):
    """sigma(ln k) of the divider ratio k = (TOP - BOT) / (TAP - BOT) from its pieces' mismatch."""
    sheet, extra_length, extra_width, head, head_width, heads, _ = kit.RESISTORS[divider.kind]
    _, length = divider.piece().pieces(kit)
    effective = divider.width + extra_width - 0.0672 * max(0.69 - divider.width, 0)
    body = sheet * (length + extra_length) / effective
    end = head / (effective + head_width)
    piece = body + heads * end
    sigma_body = coefficients.resistor_body / math.sqrt(divider.width * length)
    sigma_head = coefficients.resistor_head / math.sqrt(divider.width)
    relative = math.sqrt((body / piece * sigma_body) ** 2 + heads * (end / piece * sigma_head) ** 2)
    pieces = divider.chain(kit)
    count, _ = divider.piece().pieces(kit)
    total, lower = len(pieces), count
    variance = (total - lower) / total ** 2 + lower * (1 / total - 1 / lower) ** 2
    return relative * math.sqrt(variance)


def predict(cell, coefficients, operating, kit, divider=None):
    """The spread of one cell, of the chain of cell.cells, of the replica and of the 1 GV/A gain."""
    devices = {mos.name: mos for mos in cell.single().devices()}
    sigma_vt = {name: coefficients.sigma_vt(kit.MODELS[mos.kind], mos.w, mos.l) for name, mos in devices.items()}
    parts = cell_parts(sigma_vt, operating)
    total = math.sqrt(sum(part ** 2 for part in parts.values()))
    spread = divider_sigma(divider, kit, coefficients) if divider is not None else 0.0
    return Prediction(sigma_vt, parts, total, total / math.sqrt(cell.cells),
                      total / math.sqrt(REPLICA_CHAINS * cell.cells), spread, cell.cells)


# ===========================================================================
# Draw from the bench's sample runs
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Draw:
    """Spread of the bench's samples about the run without mismatch, as sigma of ln."""

    cell: float
    chain: float
    replica: float
    gain_out: float
    gain_in: float
    divider: float
    samples: int
    seeds: tuple


def figures(folder, cells):
    """The figures of one bench run folder, which must hold run.log without an ngspice error."""
    log = Path(folder, "run.log")
    text = read_text(log)
    error = re.search(r"^.*error.*$", text, re.MULTILINE | re.IGNORECASE)
    if error:
        raise MismatchError(f"{log}: the run has an error: {error[0].strip()}")
    names = ["bad_points", "vbc", "rep_slope", "gain_out_err_pct", "gain_in_err_pct", "div_ratio", "r_chain", "r_ratio",
             *(f"r_cell{k}" for k in range(1, cells + 1))]
    values = printed(text, names, str(log))
    if values["bad_points"] != 0:
        raise MismatchError(f"{log}: {values['bad_points']:g} searches strayed onto a false solution")
    if any(values[name] <= 0 for name in ["rep_slope", "div_ratio", "r_chain", "r_ratio", *names[8:]]):
        raise MismatchError(f"{log}: a resistance, ratio or slope is not positive")
    seed = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", read_text(Path(folder, "run.sp")), re.MULTILINE)
    return values, (int(seed[0]) if len(seed) == 1 else None)


def spread(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def draw(nominal, samples, cells):
    """The drawn spread from the nominal run folder and the sample run folders.

    Each cell is taken against the same cell of the nominal run and then about the mean of
    its own sample, so that the servo's common shift and any current error drop out. The
    replica's share of each sample is the pixel chain's move for the sample's VBC step,
    d ln I / d VBC of the replica times the pixel chain's incremental over chord resistance.
    """
    if len(samples) < 2:
        raise MismatchError(f"a spread needs two samples or more, not {len(samples)}")
    base, _ = figures(nominal, cells)
    runs = [figures(folder, cells) for folder in samples]
    seeds = tuple(seed for _, seed in runs)
    if None in seeds or len(set(seeds)) != len(seeds):
        raise MismatchError(f"the samples must each hold one seed of their own, not {seeds}")

    squares = 0.0
    chain, replica, gain_out, gain_in, divider = [], [], [], [], []
    for values, _ in runs:
        moved = [math.log(values[f"r_cell{k}"] / base[f"r_cell{k}"]) for k in range(1, cells + 1)]
        mean = sum(moved) / cells
        squares += sum((value - mean) ** 2 for value in moved)
        share = values["r_ratio"] * values["rep_slope"] * (values["vbc"] - base["vbc"])
        replica.append(share)
        chain.append(math.log(values["r_chain"] / base["r_chain"]) + share)
        gain_out.append(math.log((100 + values["gain_out_err_pct"]) / (100 + base["gain_out_err_pct"])))
        gain_in.append(math.log((100 + values["gain_in_err_pct"]) / (100 + base["gain_in_err_pct"])))
        divider.append(math.log(values["div_ratio"] / base["div_ratio"]))
    cell = math.sqrt(squares / (len(runs) * (cells - 1)))
    return Draw(cell, spread(chain), spread(replica), spread(gain_out), spread(gain_in), spread(divider),
                len(runs), seeds)


def valid_samples(folder, count, read, error=MismatchError):
    """The first count sample folders of a signoff output folder that read without error, by seed.

    Returns (folder, what read gave) for each taken and, for each void run before the
    last one taken, its reason.
    """
    found = []
    for path in Path(folder).glob("*_sample_*"):
        number = re.fullmatch(r".*_sample_(\d+)", path.name)
        if number and path.is_dir():
            found.append((int(number[1]), path))
    taken, void = [], []
    for _, path in sorted(found):
        if len(taken) == count:
            break
        try:
            taken.append((path, read(path)))
        except error as problem:
            void.append((path.name, str(problem).splitlines()[0]))
    if len(taken) < count:
        raise error(f"{folder}: {len(taken)} valid sample runs, not {count}")
    return taken, void


def sample_runs(folder, count, cells):
    """The first count sample folders that hold a valid run, by seed, and the void ones before the last taken."""
    taken, void = valid_samples(folder, count, lambda path: figures(path, cells))
    return [path for path, _ in taken], void


# ===========================================================================
# Void samples against the draw
# ===========================================================================
# Figures that a void run can print before ngspice stops: the servo's VBC and
# the FB points of the gain searches. Lines after the first error line are
# left out, because ngspice goes on with the last good plot after a failed
# analysis, and a search after it reads stale data.
EARLY = ("vbc", "fb_zero", "fb_out", "fb_in")
ERROR_LINE = re.compile(r"^.*error.*$", re.MULTILINE | re.IGNORECASE)

# Judged figures, their unit and printed format
JUDGED = (("replica VBC", "V", "{:.5f}"), ("gain out of IN", "%", "{:+.2f}"), ("gain into IN", "%", "{:+.2f}"))


def early_figures(folder):
    """The figures of EARLY that a run printed before its first error line; a garbled one fails."""
    log = Path(folder, "run.log")
    text = read_text(log)
    error = ERROR_LINE.search(text)
    before = text[:error.start()] if error else text
    found = {}
    for name in EARLY:
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", before, re.MULTILINE)
        if len(lines) > 1:
            raise MismatchError(f"{log}: {name} is printed {len(lines)} times before the error")
        if lines:
            value = lines[0].strip()
            if not re.fullmatch(NUMBER, value):
                raise MismatchError(f"{log}: {name} does not read as a number: {value!r}")
            found[name] = float(value)
    return found


def void_figures(folder):
    """VBC and the gain errors in % of a void run, each where the figures it needs were printed."""
    values = early_figures(folder)
    found = {}
    if "vbc" in values:
        found["replica VBC"] = values["vbc"]
    searches = {"gain out of IN": ("fb_out", "fb_zero"), "gain into IN": ("fb_zero", "fb_in")}
    for name, (high, low) in searches.items():
        if high in values and low in values:
            params = bench_params(Path(folder, "run.sp"))
            gain = (values[high] - values[low]) / params["step"]
            found[name] = 100 * (gain / (DIVIDER_RATIO * params["target"]) - 1)
    return found


def taken_figures(folder, cells):
    """The judged figures of a valid run, as the bench printed them."""
    values, _ = figures(folder, cells)
    return {"replica VBC": values["vbc"], "gain out of IN": values["gain_out_err_pct"],
            "gain into IN": values["gain_in_err_pct"]}


def void_report(folder, taken, void, cells):
    """Lines that say whether each void run's figures lie beyond the extremes of the valid samples."""
    if not void:
        return ["  no void runs before the last sample taken"]
    draw_values = [taken_figures(path, cells) for path in taken]
    lines, beyond, unjudged = [], 0, 0
    for name, reason in void:
        found = void_figures(Path(folder, name))
        lines.append(f"  void {name}: {reason}")
        outside = unknown = False
        for figure, unit, style in JUDGED:
            if figure not in found:
                unknown = True
                lines.append(f"    {figure}: cannot be judged, the run printed no figure for it before it stopped")
                continue
            value = found[figure]
            least = min(values[figure] for values in draw_values)
            largest = max(values[figure] for values in draw_values)
            shown = f"{style.format(value)} {unit}"
            if value > largest:
                outside = True
                lines.append(f"    {figure} {shown}: beyond the largest of the draw, {style.format(largest)} {unit}")
            elif value < least:
                outside = True
                lines.append(f"    {figure} {shown}: beyond the least of the draw, {style.format(least)} {unit}")
            else:
                lines.append(f"    {figure} {shown}: inside the draw, {style.format(least)} {unit} to "
                             f"{style.format(largest)} {unit}")
        beyond += outside
        unjudged += unknown
    lines.append(f"  {len(void)} void runs: {beyond} with a figure beyond the draw's extremes, "
                 f"{unjudged} with a figure that cannot be judged")
    return lines


def agrees(predicted, drawn, freedom):
    """Whether a drawn sigma fits a predicted one, at the 0.1 % tails of chi-square."""
    from scipy.stats import chi2

    low, high = (math.sqrt(chi2.ppf(tail, freedom) / freedom) for tail in (0.001, 0.999))
    return low <= drawn / predicted <= high


# ===========================================================================
# Report
# ===========================================================================
def report(name, prediction, operating, sizes, drawn=None):
    lines = [f"{name}: {sizes}",
             f"  bias  VBC {operating.vbc:.4f} V, Vc {operating.vc:.4f} V, sink {operating.sink:.3g} A, "
             f"incremental / chord {operating.ratio:.3f}",
             "  device  sigma Vt mV  gm/Id 1/V  n     share  sigma ln R %"]
    for device, part in prediction.parts.items():
        share = operating.shares.get(device)
        lines.append(f"  {device:<6}  {prediction.sigma_vt[device] * 1e3:10.2f}  {operating.slopes[device]:9.2f}  "
                     f"{operating.factor(device):4.2f}  {'' if share is None else f'{share:.3f}':>5}  {part * 100:11.2f}")
    lines.append(f"  dominant device {prediction.dominant()}")
    rows = [("cell", prediction.cell, drawn and drawn.cell, drawn and drawn.samples * (prediction.cells - 1)),
            ("pixel chain", prediction.chain, drawn and drawn.chain, drawn and drawn.samples - 1),
            ("replica", prediction.replica, drawn and drawn.replica, drawn and drawn.samples - 1),
            ("divider", prediction.divider, drawn and drawn.divider, drawn and drawn.samples - 1),
            ("gain, chains", prediction.gain_chains, None, None),
            ("gain out of IN", prediction.gain, drawn and drawn.gain_out, drawn and drawn.samples - 1),
            ("gain into IN", prediction.gain, drawn and drawn.gain_in, drawn and drawn.samples - 1)]
    lines.append("  sigma %          predicted  drawn  drawn / predicted")
    failed = False
    for label, predicted, seen, freedom in rows:
        if seen is None:
            lines.append(f"  {label:<15}  {predicted * 100:9.2f}")
            continue
        fits = agrees(predicted, seen, freedom)
        failed |= not fits
        lines.append(f"  {label:<15}  {predicted * 100:9.2f}  {seen * 100:5.2f}  {seen / predicted:5.2f}"
                     f"{'' if fits else '  outside the chi-square bounds'}")
    if drawn:
        lines.append(f"  {drawn.samples} samples, seeds {min(drawn.seeds)} to {max(drawn.seeds)}")
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.sizing.mismatch",
                                     description="Predict the chain's mismatch and compare a bench draw.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--description", default="designs/clamp.toml")
    parser.add_argument("--cell", default="pseudo_resistor_chain")
    parser.add_argument("--divider", default="poly_divider")
    parser.add_argument("--nominal", help="run folder of the bench without samples")
    parser.add_argument("--samples", help="signoff output folder of the sample runs")
    parser.add_argument("--count", type=int, default=30, help="valid samples to take, by seed")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        cells, _ = description.read(args.description)
        for name in (args.cell, args.divider):
            if name not in cells:
                raise MismatchError(f"the description has no cell {name}")
        cell, divider = cells[args.cell], cells[args.divider]
        coefficients = matching(args.kit)
        operating = bias(cell, args.kit)
        prediction = predict(cell, coefficients, operating, kit, divider)
        drawn = None
        if args.nominal or args.samples:
            if not (args.nominal and args.samples):
                raise MismatchError("a draw needs both the nominal run folder and the samples' folder")
            taken, void = sample_runs(args.samples, args.count, cell.cells)
            drawn = draw(args.nominal, taken, cell.cells)
        sizes = (f"chain {cell.chain_w:g}/{cell.chain_l:g} um x{cell.chain_fingers}, follower {cell.bias_w:g}/{cell.bias_l:g} um, "
                 f"sink {cell.sink_w:g}/{cell.sink_l:g} um")
        text, failed = report(args.cell, prediction, operating, sizes, drawn)
        if drawn:
            text += "".join(f"\n{line}" for line in void_report(args.samples, taken, void, cell.cells))
    except (UnknownKit, MismatchError, description.DescriptionError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
