# ---------------------------------------------------------------------------
# sizing/opamp.py: op-amp, mirrors and chain bias sized from the EKV fits
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

from .. import description
from . import ekv, loop, spice

ROOT = Path(__file__).resolve().parents[2]
DESCRIPTION = ROOT / "designs" / "clamp.toml"
KITS = tuple(spice.KITS)

# Supply of each process corner in the specification, and its named corners
SUPPLY = {"tt": 3.3, "ss": 3.0, "ff": 3.6}
NAMED = {("tt", 27.0): "typical", ("ss", 85.0): "slow_hot", ("ff", -40.0): "fast_cold"}
CORNERS = tuple((process, temp) for process in ekv.PROCESSES for temp in ekv.TEMPERATURES)

# Limits of the specification that the budgets are held to
VCLAMP_LOW = 1.0
VCLAMP_HIGH = 2.3
VCLAMP_POINTS = (1.0, 1.65, 2.3)
OUT_LOW_2M = 0.5
IDD_MAX_UA = 16.0
PIXEL_AREA_MAX = 9200.0
PM_MIN = 45.0
GAINS = ("2m", "200m", "1g")
CHAIN_TARGET = {"2m": 200e6, "200m": 200e6, "1g": 125e6}

MARKER = "# ---- sized: written by python3 -m cluster_clamp.sizing.opamp --write; do not edit below ----"


class SizingError(ValueError):
    pass


# ===========================================================================
# Design inputs
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Inputs:
    """The designer's choices in the [sizing] table of the description."""

    ibias_ua: float
    tail_ua: float
    second_ua: float
    pair_l: float
    pair_ic: float
    load_l: float
    load_area_min: float
    bias_l: float
    tail_ic: float
    headroom_mv: float
    rph: float
    rps_gm4: float
    pm_margin_deg: float
    cps_step_pf: float
    cps_min_pf: float
    cps_max_pf: float
    load_pf: float
    unloaded_pf: float
    chain_cells: int
    chain_w: float
    chain_l: float
    follower_w: float
    follower_l: float
    sink_w: float
    sink_l: float
    sink_ic_max: float


def inputs(path=DESCRIPTION, kit=None):
    """The [sizing] table, with the entries of [sizing.KIT] in place of the common ones."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"cannot read the description {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    table = data.get("sizing")
    if not isinstance(table, dict):
        raise SizingError(f"{path} has no [sizing] table")
    own = table.get(kit, {}) if kit else {}
    if not isinstance(own, dict):
        raise SizingError(f"{path}: sizing.{kit} must be a table")
    names = {field.name for field in dataclasses.fields(Inputs)}
    for key in set(own) - names:
        raise SizingError(f"{path}: sizing.{kit}.{key} is not a sizing entry")
    for key in set(table) - names - set(KITS):
        raise SizingError(f"{path}: sizing.{key} is not a sizing entry")
    merged = {**table, **own}
    values = {}
    for field in dataclasses.fields(Inputs):
        value = merged.get(field.name)
        if field.type == "int" or field.type is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"{path}: sizing.{field.name} must be a whole number of 1 or more, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
            raise SizingError(f"{path}: sizing.{field.name} must be a positive number, not {value!r}")
        values[field.name] = value
    return Inputs(**values)


# ===========================================================================
# Sizes
# ===========================================================================
def rounded(width, step=0.1):
    return math.ceil(width / step - 1e-9) * step


@dataclasses.dataclass(frozen=True)
class Sizes:
    """W and L (um) of each op-amp device, the bias mirror's diode, Cps, Rps and Rph."""

    kit: str
    m1: tuple
    m3: tuple
    m4: tuple
    m5: tuple
    m6: tuple
    mb: tuple
    cps: float
    rps: float
    rph: float

    def ratio(self, name):
        w, l = getattr(self, name)
        return w / l

    def balance(self):
        """(W/L)4 / (W/L)3 over 2 (W/L)5 / (W/L)6, which is 1 when the op-amp has no systematic offset."""
        return (self.ratio("m4") / self.ratio("m3")) / (2 * self.ratio("m5") / self.ratio("m6"))

    def with_tail(self, factor):
        w, l = self.m6
        return dataclasses.replace(self, m6=(w * factor, l))


def check_balance(sizes, tolerance=0.01):
    """The zero-offset condition (W/L)4/(W/L)3 = 2 (W/L)5/(W/L)6, within tolerance."""
    off = sizes.balance() - 1
    if abs(off) > tolerance:
        raise SizingError(f"{sizes.kit}: (W/L)4/(W/L)3 is {sizes.balance():.4f} times 2 (W/L)5/(W/L)6, "
                          f"off by {100 * off:+.2f} % against {100 * tolerance:g} %")
    return off


# ===========================================================================
# Operating point of the op-amp at one corner
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Corner:
    process: str
    temp: float

    @property
    def vdd(self):
        return SUPPLY[self.process]

    @property
    def name(self):
        return NAMED.get((self.process, self.temp), f"{self.process}_{self.temp:g}C".replace("-", "m"))


def devices(fit, corner):
    return fit.device("nfet", corner.process, corner.temp), fit.device("pfet", corner.process, corner.temp)


def mirrored(ratio, reference, nfet, l, vds_out, vds_in):
    """Output current of a mirror with channel-length modulation, from Id (1 + Vds / (L VAL))."""
    early = l * nfet.along("val", l)
    return reference * ratio * (1 + vds_out / early) / (1 + vds_in / early)


def operating(sizes, inputs, fit, corner, vclamp):
    """Currents (A) and node voltages of the op-amp at rest with IN at vclamp."""
    nfet, pfet = devices(fit, corner)
    ibias = inputs.ibias_ua * 1e-6
    wb, lb = sizes.mb
    vgs_b = nfet.vgs(ibias, wb, lb)
    tail = ibias * sizes.ratio("m6") / sizes.ratio("mb")
    for _ in range(20):
        vgs1 = nfet.vgs(tail / 2, *sizes.m1)
        tail = mirrored(sizes.ratio("m6") / sizes.ratio("mb"), ibias, nfet, sizes.m6[1], vclamp - vgs1, vgs_b)
    second = mirrored(sizes.ratio("m5") / sizes.ratio("mb"), ibias, nfet, sizes.m5[1], vclamp, vgs_b)
    return dict(tail=tail, second=second, vgs1=vgs1, vgs_b=vgs_b, vsg3=pfet.vgs(tail / 2, *sizes.m3))


# ===========================================================================
# Chain bias
# ===========================================================================
def chain_bias(inputs, fit, corner, resistance):
    """Vc, the sink current per cell and the chain's supply current at a chain resistance.

    A cell is two PMOS in series at Vds = 0 with Vc across each gate, and its follower carries
    the sink current at Vgs = Vc.
    """
    nfet, pfet = devices(fit, corner)
    wanted = 2 / (resistance / inputs.chain_cells)

    def conductance(vc):
        return pfet.channel_conductance(vc, inputs.chain_w, inputs.chain_l)

    low, high = 0.0, 3.3
    if not conductance(low) < wanted < conductance(high):
        raise SizingError(f"{corner.name}: no Vc from 0 to 3.3 V sets {resistance / 1e6:g} MOhm")
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if conductance(middle) < wanted else (low, middle)
    vc = (low + high) / 2
    sink = nfet.current(vc, inputs.follower_w, inputs.follower_l)
    return dict(vc=vc, sink=sink, total=inputs.chain_cells * sink,
                sink_ic=nfet.ic(sink, inputs.sink_w, inputs.sink_l))


# ===========================================================================
# Budgets
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Budget:
    name: str
    corner: str
    value: float
    limit: float
    sense: str          # "max", "min" or "over" (must exceed the limit, for a planted fault)
    unit: str

    @property
    def holds(self):
        return self.value <= self.limit if self.sense == "max" else self.value >= self.limit if self.sense == "min" else self.value > self.limit

    @property
    def margin(self):
        return self.limit - self.value if self.sense == "max" else self.value - self.limit


def headroom(sizes, inputs, fit, corner):
    """The VCLAMP ends, OUT high and OUT low at 2 MV/A."""
    nfet, pfet = devices(fit, corner)
    ut = nfet.ut
    tail = inputs.tail_ua * 1e-6
    vgs1 = nfet.vgs(tail / 2, *sizes.m1)
    low = vgs1 + nfet.vdsat(tail, *sizes.m6)
    high = corner.vdd - pfet.vgs(tail / 2, *sizes.m3) + vgs1 - nfet.vdsat(tail / 2, *sizes.m1)
    second = inputs.second_ua * 1e-6
    return [
        Budget("vclamp_low", corner.name, low, VCLAMP_LOW, "max", "V"),
        Budget("vclamp_high", corner.name, high, VCLAMP_HIGH + 4 * ut, "min", "V"),
        Budget("out_high", corner.name, corner.vdd - pfet.vdsat(second, *sizes.m4), VCLAMP_HIGH, "min", "V"),
        Budget("out_low_2m", corner.name, nfet.vdsat(second, *sizes.m5), OUT_LOW_2M, "max", "V"),
    ]


def supply(sizes, inputs, fit, corner, tail_factor=1.0):
    """Supply current per gain (uA), worst over VCLAMP, with the tail at tail_factor times its width."""
    drawn = sizes.with_tail(tail_factor)
    found = []
    for gain in GAINS:
        chain = chain_bias(inputs, fit, corner, CHAIN_TARGET[gain])["total"]
        worst = max(sum(operating(drawn, inputs, fit, corner, vclamp)[part] for part in ("tail", "second"))
                    for vclamp in VCLAMP_POINTS)
        name = f"idd_{gain}" if tail_factor == 1 else f"idd_{gain}_tail_x{tail_factor:g}"
        found.append(Budget(name, corner.name, 1e6 * (worst + chain), IDD_MAX_UA, "max" if tail_factor == 1 else "over", "uA"))
    return found


# Areas of the drawn SKY130 matched cells (signoff's CELL.area_um2 of the landed cells), against whose
# gate area the op-amp's area is estimated, and the feedback network as drawn today.
DRAWN_MATCHED = {"diff_pair": 982.3, "current_mirror_load": 811.9, "current_mirror_bias": 564.1}
FEEDBACK_NETWORK_AREA = 6657.9
SMALL_PARTS_AREA = 300.0
MIM_DENSITY = {"sky130": 2.0e-15, "sg13g2": 1.5e-15}        # F/um2, cap_mim_m3_1 and cmim


def gate_area(cell):
    """um2 of gate of every device line a cell writes, dummies included."""
    return sum(device.w * device.l for device in cell.devices())


def layout_factor(path=DESCRIPTION):
    """Area over gate area of the drawn matched cells, from their description."""
    cells, _ = description.read(path)
    missing = [name for name in DRAWN_MATCHED if name not in cells]
    if missing:
        raise SizingError(f"{path} lacks the matched cells {', '.join(missing)}")
    return sum(DRAWN_MATCHED.values()) / sum(gate_area(cells[name]) for name in DRAWN_MATCHED)


def pixel_area(sizes):
    """Op-amp, feedback network and small parts, with Cps as a lid over the op-amp (um2, an estimate)."""
    gates = 2 * math.prod(sizes.m1) + 2 * math.prod(sizes.m3) + math.prod(sizes.m4) + math.prod(sizes.m5) + math.prod(sizes.m6)
    opamp = gates * layout_factor()
    lid = sizes.cps / MIM_DENSITY[sizes.kit]
    return dict(opamp=opamp, cps=lid, total=max(opamp, lid) + FEEDBACK_NETWORK_AREA + SMALL_PARTS_AREA)


# ===========================================================================
# Sizing
# ===========================================================================
def size(kit, fit, inputs, cps=None):
    """Every op-amp device from the inputs and the fit, with Cps chosen by the loop unless given."""
    typical = Corner("tt", 27.0)
    nfet, pfet = devices(fit, typical)
    tail, second, ibias = inputs.tail_ua * 1e-6, inputs.second_ua * 1e-6, inputs.ibias_ua * 1e-6

    w1 = rounded(nfet.width(tail / 2, inputs.pair_l, inputs.pair_ic))
    m1 = (w1, inputs.pair_l)

    # The tail is at most at tail_ic, and wide enough to keep the VCLAMP low end with headroom at every corner.
    def bias_devices(w6):
        unit = rounded(w6 * ibias / tail, 0.01)
        return ((unit * inputs.tail_ua / inputs.ibias_ua, inputs.bias_l), (unit * inputs.second_ua / inputs.ibias_ua, inputs.bias_l),
                (unit, inputs.bias_l))

    def low_end_holds(w6):
        m6, m5, mb = bias_devices(w6)
        trial = Sizes(kit, m1, (10.0, inputs.load_l), (10.0, inputs.load_l), m5, m6, mb, 1e-12, 1.0, inputs.rph)
        return all(headroom(trial, inputs, fit, Corner(*corner))[0].margin >= inputs.headroom_mv * 1e-3 for corner in CORNERS)

    w6 = rounded(nfet.width(tail, inputs.bias_l, inputs.tail_ic))
    while not low_end_holds(w6):
        w6 = rounded(w6 * 1.1)
        if w6 > 2000:
            raise SizingError(f"{kit}: no tail width up to 2000 um holds the VCLAMP low end")
    m6, m5, mb = bias_devices(w6)
    w6, w5 = m6[0], m5[0]

    # The load is the narrowest that keeps the VCLAMP high end, with headroom, at every corner.
    def high_end_holds(w3):
        trial = Sizes(kit, m1, (w3, inputs.load_l), (w3, inputs.load_l), m5, m6, mb, 1e-12, 1.0, inputs.rph)
        for process, temp in CORNERS:
            budget = headroom(trial, inputs, fit, Corner(process, temp))[1]
            if budget.margin < inputs.headroom_mv * 1e-3:
                return False
        return True

    w3 = max(rounded(inputs.load_area_min / inputs.load_l), 1.0)
    while not high_end_holds(w3):
        w3 = rounded(w3 * 1.1)
        if w3 > 2000:
            raise SizingError(f"{kit}: no load width up to 2000 um holds the VCLAMP high end")

    # Zero systematic offset: M4 at the load's length and current density.
    w4 = w3 * 2 * (w5 / w6)
    m3, m4 = (w3, inputs.load_l), (w4, inputs.load_l)
    gm4 = pfet.gm(second, *m4)
    rps = inputs.rps_gm4 / gm4
    sizes = Sizes(kit, m1, m3, m4, m5, m6, mb, cps or 1e-12, rps, inputs.rph)
    check_balance(sizes)
    if cps is None:
        sizes = dataclasses.replace(sizes, cps=choose_cps(sizes, inputs, fit))
    return sizes


# ===========================================================================
# Loop
# ===========================================================================
# The feedback network as extracted on SKY130 (the chain bench at the typical corner, VCLAMP 1.65 V),
# used for both kits until SG13G2's is drawn: chain capacitance to ground and across the cells,
# Cf as built, the switch and the 2 MV/A resistor over the corners.
NETWORK = dict(c_ground=175.4e-15, c_across=0.83e-15, cf_200m=64.1e-15, cf_1g=40e-15, cf_2m=1.5e-12,
               r_switch=2.9e3, r_2m={"typical": 2.0013e6, "slow_hot": 2.3044e6, "fast_cold": 1.7001e6},
               c_r2m=72e-15, c_in_wiring=20e-15, divider_top=700e3, divider_bottom=100e3)
ELECTRODE = dict(rs=100e6, cel=5e-12, rel=1500e9)
NODE_PARASITIC = 20e-15


def small_signal(sizes, inputs, fit, corner):
    """gm, gds, cgs and cgd of each op-amp device at the corner's nominal currents."""
    nfet, pfet = devices(fit, corner)
    tail, second = inputs.tail_ua * 1e-6, inputs.second_ua * 1e-6

    def of(device, current, w, l):
        return dict(gm=device.gm(current, w, l), gds=device.gds(current, l),
                    cgs=device.cgs(current, w, l), cgd=device.cgd(w))

    return dict(m1=of(nfet, tail / 2, *sizes.m1), m3=of(pfet, tail / 2, *sizes.m3), m4=of(pfet, second, *sizes.m4),
                m5=of(nfet, second, *sizes.m5), m6=of(nfet, tail, *sizes.m6))


def chain_path(circuit, start, resistance, cells, c_ground, c_across, prefix):
    nodes = [start] + [f"{prefix}{index}" for index in range(1, cells)] + ["IN"]
    for index in range(cells):
        circuit.r(f"{prefix}r{index}", nodes[index], nodes[index + 1], resistance / cells)
        circuit.c(f"{prefix}x{index}", nodes[index], nodes[index + 1], c_across)
    for node in nodes[1:-1]:
        circuit.c(f"{prefix}g{node}", node, loop.GROUND, c_ground / (cells - 1))


def pixel_circuit(sizes, inputs, fit, corner, gain, loaded, cps=None):
    """The linearized pixel at one corner and gain, with the Tian probe between DRV and FB."""
    if gain not in GAINS:
        raise SizingError(f"gain must be one of {', '.join(GAINS)}, not {gain!r}")
    parts = small_signal(sizes, inputs, fit, corner)
    c = loop.Circuit()
    g = loop.GROUND
    m1, m3, m4, m5, m6 = (parts[name] for name in ("m1", "m3", "m4", "m5", "m6"))

    # first stage: M1A on IN into the diode M3, M1B on VCLAMP into X
    c.mos("m1a", "M", "IN", "CS", m1["gm"], m1["gds"], m1["cgs"], m1["cgd"])
    c.mos("m1b", "X", g, "CS", m1["gm"], m1["gds"], m1["cgs"], m1["cgd"])
    c.mos("m3", "M", "M", g, m3["gm"], m3["gds"], m3["cgs"], 0.0)
    c.mos("m2", "X", "M", g, m3["gm"], m3["gds"], m3["cgs"], m3["cgd"])
    c.r("m6_ro", "CS", g, 1 / m6["gds"])
    c.c("m6_cgd", "CS", g, m6["cgd"])

    # second stage, compensation, phantom zero and load
    c.mos("m4", "DRV", "X", g, m4["gm"], m4["gds"], m4["cgs"], m4["cgd"])
    c.r("m5_ro", "DRV", g, 1 / m5["gds"])
    c.c("m5_cgd", "DRV", g, m5["cgd"])
    c.c("cps", "X", "Z", cps if cps is not None else sizes.cps)
    c.r("rps", "Z", "DRV", sizes.rps)
    c.r("rph", "DRV", "OUT", sizes.rph)
    c.c("load", "OUT", g, (inputs.load_pf if loaded else inputs.unloaded_pf) * 1e-12)
    for node in ("M", "X", "DRV", "CS"):
        c.c(f"par{node}", node, g, NODE_PARASITIC)

    # electrode
    c.r("rs", "IN", "E", ELECTRODE["rs"])
    c.c("cel", "E", g, ELECTRODE["cel"])
    c.r("rel", "E", g, ELECTRODE["rel"])
    c.c("cin", "IN", g, NETWORK["c_in_wiring"])

    # feedback network: the selected path from FB, the others left hanging on IN
    net = NETWORK
    r2m = net["r_2m"].get(corner.name, net["r_2m"]["typical"])
    if gain == "2m":
        c.r("sw2m", "FB", "R2M", net["r_switch"])
    sections = ["R2M", "R2M1", "R2M2", "R2M3", "IN"]
    for index in range(4):
        c.r(f"r2m{index}", sections[index], sections[index + 1], r2m / 4)
        c.c(f"r2mg{index}", sections[index], g, net["c_r2m"] / 4)
    c.c("cf2m", "R2M", "IN", net["cf_2m"])

    chain_start = "CHA"
    if gain == "200m":
        c.r("sw200m", "FB", "CHA", net["r_switch"])
    c.c("chag", "CHA", g, 1e-15)
    chain_path(c, chain_start, CHAIN_TARGET[gain], inputs.chain_cells, net["c_ground"], net["c_across"], "ch")
    c.c("cf200m", "CHA", "IN", net["cf_200m"])

    if gain == "1g":
        c.r("sw1g", "FB", "DTOP", net["r_switch"])
        c.r("swtap", "TAP", "CHA", net["r_switch"])
    c.r("divtop", "DTOP", "TAP", net["divider_top"])
    c.r("divbottom", "TAP", g, net["divider_bottom"])
    c.c("cf1g", "DTOP", "IN", net["cf_1g"])
    return c


def margin(sizes, inputs, fit, corner, gain, loaded, cps=None):
    circuit = pixel_circuit(sizes, inputs, fit, corner, gain, loaded, cps)
    found = loop.phase_margin(loop.FREQUENCIES, circuit.loop_gain(loop.FREQUENCIES))
    if found is None:
        raise SizingError(f"{corner.name}, {gain}: the loop gain never crosses unity")
    return found


def margins(sizes, inputs, fit, cps=None, corners=None):
    """{(corner name, gain, load): (phase margin, crossover)} over the corners."""
    found = {}
    for process, temp in corners or CORNERS:
        corner = Corner(process, temp)
        for gain in GAINS:
            for loaded in (True, False):
                found[(corner.name, gain, "5pF" if loaded else "unloaded")] = margin(sizes, inputs, fit, corner, gain, loaded, cps)
    return found


def worst(found):
    """The key and value of the least margin; ties go to the first written."""
    key = min(found, key=lambda item: found[item][0])
    return key, found[key]


def choose_cps(sizes, inputs, fit):
    """The smallest Cps on the step grid, from cps_min_pf up, whose least margin over corners, gains and loads is 45 degrees plus the stated margin."""
    step = inputs.cps_step_pf
    count = int(round(inputs.cps_max_pf / step))
    first = max(1, math.ceil(inputs.cps_min_pf / step - 1e-9))
    for index in range(first, count + 1):
        cps = index * step * 1e-12
        _, (least, _) = worst(margins(sizes, inputs, fit, cps=cps))
        if least >= PM_MIN + inputs.pm_margin_deg:
            return cps
    raise SizingError(f"{sizes.kit}: no Cps up to {inputs.cps_max_pf:g} pF holds {PM_MIN + inputs.pm_margin_deg:g} degrees")


# ===========================================================================
# Report
# ===========================================================================
def budgets(sizes, inputs, fit):
    found = []
    for process, temp in CORNERS:
        corner = Corner(process, temp)
        found += headroom(sizes, inputs, fit, corner)
        found += supply(sizes, inputs, fit, corner)
        found += supply(sizes, inputs, fit, corner, tail_factor=2.0)
    area = pixel_area(sizes)
    found.append(Budget("pixel_area", "all", area["total"], PIXEL_AREA_MAX, "max", "um2"))
    return found


def worst_budget(found, name):
    """The budget of that name with the least margin; ties go to the first written."""
    chosen = [budget for budget in found if budget.name == name]
    if not chosen:
        raise SizingError(f"no budget named {name}")
    return min(chosen, key=lambda budget: budget.margin)


def sized_table(sizes):
    lines = [f"[sized.{sizes.kit}]"]
    for name in ("m1", "m3", "m4", "m5", "m6", "mb"):
        w, l = getattr(sizes, name)
        lines.append(f"{name:<4} = [{w:.4g}, {l:g}]")
    lines += [f"cps  = {sizes.cps:.4g}", f"rps  = {sizes.rps:.4g}", f"rph  = {sizes.rph:.4g}"]
    return lines


def corner_names():
    return [Corner(process, temp).name for process, temp in CORNERS]


def report(sizes, inputs, fit, found_budgets, found_margins, quarter):
    lines = [f"kit {sizes.kit}, fit {Path(fit.path).name}", "", "sizes"]
    for name in ("m1", "m3", "m4", "m5", "m6", "mb"):
        w, l = getattr(sizes, name)
        lines.append(f"  {name.upper():<3} W/L = {w:8.2f} / {l:g} um")
    lines.append(f"  Cps = {sizes.cps * 1e12:.2f} pF, Rps = {sizes.rps / 1e3:.1f} kOhm ({inputs.rps_gm4:g}/gm4 at typical), Rph = {sizes.rph / 1e3:g} kOhm")
    lines.append(f"  (W/L)4/(W/L)3 over 2 (W/L)5/(W/L)6 = {sizes.balance():.4f}")
    area = pixel_area(sizes)
    lines.append(f"  op-amp {area['opamp']:.0f} um2 (estimate), Cps lid {area['cps']:.0f} um2")
    names = corner_names()
    lines += ["", "budgets at each corner (VDD 3.3 V at tt, 3.0 V at ss, 3.6 V at ff)",
              f"  {'budget':<20} {'limit':>12}  " + " ".join(f"{name:>10}" for name in names) + "   worst"]
    for name in dict.fromkeys(budget.name for budget in found_budgets):
        chosen = {budget.corner: budget for budget in found_budgets if budget.name == name}
        first = next(iter(chosen.values()))
        sense = {"max": "<=", "min": ">=", "over": ">"}[first.sense]
        limit = f"{sense} {first.limit:.4g} {first.unit}"
        if "all" in chosen:
            cells = " ".join(f"{'':>10}" for _ in names[:-1]) + f" {chosen['all'].value:>10.1f}"
        else:
            cells = " ".join(f"{chosen[corner].value:>10.3f}" for corner in names)
        budget = worst_budget(found_budgets, name)
        lines.append(f"  {name:<20} {limit:>12}  {cells}   {budget.value:.3f} at {budget.corner}, {'holds' if budget.holds else 'MISSES'}")
    lines += ["", "phase margin (deg) at each corner, Cps as sized and at a quarter",
              f"  {'gain, load':<20} {'':>12}  " + " ".join(f"{name:>10}" for name in names) + "   least"]
    for label, found in (("", found_margins), (" Cps/4", quarter)):
        for gain in GAINS:
            for load in ("5pF", "unloaded"):
                values = [found[(corner, gain, load)][0] for corner in names]
                lines.append(f"  {gain + ', ' + load + label:<20} {'>= 45':>12}  " + " ".join(f"{value:>10.1f}" for value in values) + f"   {min(values):.1f}")
    (corner, gain, load), (pm, crossing) = worst(found_margins)
    lines.append(f"  least: {pm:.1f} deg at {corner}, {gain}, {load}, crossover {crossing / 1e6:.3g} MHz")
    (corner, gain, load), (pm, crossing) = worst(quarter)
    lines.append(f"  least with Cps/4: {pm:.1f} deg at {corner}, {gain}, {load}")
    return lines


def write_sized(path, tables):
    text = Path(path).read_text()
    head = text.split(MARKER)[0].rstrip("\n")
    body = [MARKER, "# The sizes that python3 -m cluster_clamp.sizing.opamp computes for each kit, in um, F and Ohm."]
    for table in tables:
        body += [""] + table
    Path(path).write_text(head + "\n\n" + "\n".join(body) + "\n")


# ===========================================================================
# ngspice operating point of the sized op-amp
# ===========================================================================
FINGER_MAX = 16.0
TOLERANCE = {"id": 0.05, "gm": 0.15, "vdsat": 0.25}
TOLERANCE_VGS = 0.05
SETTLED = 0.01
# name: (role, drain, gate, source, bulk, size field)
OP_DEVICES = {
    "mb":  ("nfet", "vbn", "vbn", "0", "0", "mb"),
    "m6":  ("nfet", "cs", "vbn", "0", "0", "m6"),
    "m1a": ("nfet", "m", "in", "cs", "cs", "m1"),
    "m1b": ("nfet", "x", "vclamp", "cs", "cs", "m1"),
    "m3":  ("pfet", "m", "m", "vdd", "vdd", "m3"),
    "m2":  ("pfet", "x", "m", "vdd", "vdd", "m3"),
    "m4":  ("pfet", "drv", "x", "vdd", "vdd", "m4"),
    "m5":  ("nfet", "drv", "vbn", "0", "0", "m5"),
}


NODES = ("vdd", "vbn", "cs", "m", "x", "drv", "in", "vclamp")


def fingers(w):
    return max(1, math.ceil(w / FINGER_MAX - 1e-9))


def op_deck(sizes, inputs, sim, vdd, vclamp):
    """The op-amp's devices, one line a finger, with IN on DRV so that it settles at VCLAMP."""
    body = [f"vdd vdd 0 {vdd:g}", f"vcl vclamp 0 {vclamp:g}", f"ib vdd vbn {inputs.ibias_ua:g}u", "rfb drv in 1"]
    control = ["op"]
    for name, (role, drain, gate, source, bulk, field) in OP_DEVICES.items():
        w, l = getattr(sizes, field)
        count = fingers(w)
        for finger in range(count):
            body.append(sim.instance(f"{name}_{finger}", role, drain, gate, source, bulk, round(w / count, 4), l))
            for quantity in ("id", "gm", "vdsat"):
                control.append(f"print {sim.operating(f'{name}_{finger}', role, quantity)}")
    control += [f"print v({node})" for node in NODES] + ["print i(vdd)"]
    return body, control


def op_readback(text, sizes, sim, where):
    """{device: {id, gm, vdsat}} summed over the fingers, from ngspice's printout."""
    found = {}
    for name, (role, *_, field) in OP_DEVICES.items():
        count = fingers(getattr(sizes, field)[0])
        values = [{quantity: abs(spice.printed(text, sim.operating(f"{name}_{finger}", role, quantity), where))
                   for quantity in ("id", "gm", "vdsat")} for finger in range(count)]
        found[name] = dict(id=sum(value["id"] for value in values), gm=sum(value["gm"] for value in values),
                           vdsat=values[0]["vdsat"])
    return found


def node_voltages(text, where):
    return {"0": 0.0, **{node: spice.printed(text, f"v({node})", where) for node in NODES}}


def op_prediction(sizes, inputs, fit, corner, vclamp):
    nfet, pfet = devices(fit, corner)
    point = operating(sizes, inputs, fit, corner, vclamp)
    currents = {"mb": inputs.ibias_ua * 1e-6, "m6": point["tail"], "m1a": point["tail"] / 2, "m1b": point["tail"] / 2,
                "m3": point["tail"] / 2, "m2": point["tail"] / 2, "m4": point["second"], "m5": point["second"]}
    found = {}
    for name, (role, *_, field) in OP_DEVICES.items():
        device = nfet if role == "nfet" else pfet
        w, l = getattr(sizes, field)
        current = currents[name]
        found[name] = dict(id=current, gm=device.gm(current, w, l), vdsat=device.vdsat(current, w, l))
    return found


def compare_op(sizes, inputs, fit, corner, folder, vclamp=1.65):
    """(device, quantity, ngspice, EKV, relative error, tolerance) at one corner."""
    sim = spice.simulation(sizes.kit)
    body, control = op_deck(sizes, inputs, sim, corner.vdd, vclamp)
    text = spice.run(sim, folder, f"sized op-amp of {sizes.kit} at {corner.name}", corner.process, corner.temp, body, control)
    measured = op_readback(text, sizes, sim, str(folder))
    predicted = op_prediction(sizes, inputs, fit, corner, vclamp)
    voltages = node_voltages(text, str(folder))
    if abs(voltages["in"] - vclamp) > SETTLED:
        raise SizingError(f"{folder}: the op-amp settled with IN at {voltages['in']:.4f} V, not at VCLAMP {vclamp:g} V")
    nfet, pfet = devices(fit, corner)
    tail = predicted["m6"]["id"]
    gate_voltages = {"m1a": (voltages["in"] - voltages["cs"], nfet.vgs(tail / 2, *sizes.m1)),
                     "m3": (voltages["vdd"] - voltages["m"], pfet.vgs(tail / 2, *sizes.m3)),
                     "mb": (voltages["vbn"], nfet.vgs(inputs.ibias_ua * 1e-6, *sizes.mb))}
    rows = [(name, "vgs", simulated, model, model / simulated - 1, TOLERANCE_VGS) for name, (simulated, model) in gate_voltages.items()]
    supplied = -spice.printed(text, "i(vdd)", str(folder)) - inputs.ibias_ua * 1e-6
    model = predicted["m6"]["id"] + predicted["m5"]["id"]
    rows.append(("opamp", "idd", supplied, model, model / supplied - 1, TOLERANCE["id"]))
    for name in OP_DEVICES:
        for quantity, tolerance in TOLERANCE.items():
            simulated, model = measured[name][quantity], predicted[name][quantity]
            rows.append((name, quantity, simulated, model, model / simulated - 1, tolerance))
    return rows


def comparison(sizes, inputs, fit, folder):
    """The ngspice operating point against EKV at the named corners, a line a device and quantity."""
    lines = ["", "ngspice .op against EKV at VCLAMP 1.65 V (EKV / ngspice - 1)",
             f"  {'device':<7} {'quantity':<8} " + " ".join(f"{name:>24}" for name in NAMED.values()) + "   tolerance"]
    found = {}
    for (process, temp), name in NAMED.items():
        corner = Corner(process, temp)
        for row in compare_op(sizes, inputs, fit, corner, Path(folder, name)):
            found.setdefault(row[:2], []).append(row)
    for (device, quantity), rows in found.items():
        cells = " ".join(f"{row[2]:>10.4g} {row[3]:>7.4g} {100 * row[4]:+5.1f}%" for row in rows)
        verdict = "holds" if all(abs(row[4]) <= row[5] for row in rows) else "MISSES"
        lines.append(f"  {device:<7} {quantity:<8} {cells}   {100 * rows[0][5]:g} % {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.sizing.opamp", description="Size the op-amp from the EKV fits and print its budgets.")
    parser.add_argument("--kit", action="append", help="kit to size (default every kit)")
    parser.add_argument("--description", default=str(DESCRIPTION))
    parser.add_argument("--write", action="store_true", help="write the sizes into the description")
    parser.add_argument("--compare", metavar="FOLDER", help="also compare ngspice .op of the sized op-amp with EKV, in FOLDER")
    args = parser.parse_args(argv)
    tables = []
    try:
        for kit in args.kit or KITS:
            if kit not in KITS:
                raise spice.UnknownKit(f"unknown kit '{kit}': the kits are {', '.join(KITS)}")
            chosen = inputs(args.description, kit)
            fit = ekv.load(ekv.fit_path(kit), kit)
            sizes = size(kit, fit, chosen)
            found_budgets = budgets(sizes, chosen, fit)
            found_margins = margins(sizes, chosen, fit)
            quarter = margins(sizes, chosen, fit, cps=sizes.cps / 4)
            print("\n".join(report(sizes, chosen, fit, found_budgets, found_margins, quarter)))
            if args.compare:
                print("\n".join(comparison(sizes, chosen, fit, Path(args.compare, kit))))
            tables.append(sized_table(sizes))
        if args.write:
            write_sized(args.description, tables)
    except (SizingError, ekv.FitError, loop.LoopError, spice.UnknownKit) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
