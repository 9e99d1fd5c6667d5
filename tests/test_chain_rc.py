# ---------------------------------------------------------------------------
# tests/test_chain_rc.py: RC ladder model of the feedback paths
# ---------------------------------------------------------------------------
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from cluster_clamp.sizing.chain_rc import (F3DB_TOLERANCE, PHASE_TOLERANCE, SWITCH, Electrode, FeedbackPath,
                                           ModelError, bench_path, compare, judge, largest_cf, main, path_for,
                                           read_figures)
from ngspice_deck import printed, simulate

CASES = Path(__file__).resolve().parent / "cases"

R_200M = 200e6
R_1G   = 125e6
CF     = 40e-15

# Peaking of the distributed line against the plan: C to ground over Cf, the
# plan's figure and half a unit of its last digit.
PLAN_PEAKING = [
    (4,  1.17, 0.005),
    (6,  1.7,  0.05),
    (12, 5.9,  0.05),
]

# The ladder in ngspice against the model
SPICE_TOLERANCE = 0.01
SPICE_CASES = {
    "even":     path_for("200m", r=R_200M, cground=100e-15, cacross=5e-15, cf=CF),
    "peaked":   path_for("200m", r=R_200M, cground=200e-15, cf=CF, rswitch=5e3),
    "unequal":  path_for("200m", r=R_200M, cground=[20e-15, 5e-15, 10e-15, 15e-15, 30e-15, 5e-15, 15e-15],
                         cacross=2e-15, cf=CF),
    "divider":  path_for("1g", r=R_1G, cground=100e-15, cacross=5e-15, cf=CF, cf_chain=CF),
    "resistor": path_for("2m", r=2e6, cells=16, cground=300e-15, cf=1.5e-12),
}


def single_pole(resistance, capacitance, frequency):
    return -resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


# ---- one cell by hand --------------------------------------------------------------
@pytest.mark.parametrize("values", [dict(cacross=CF), dict(cf=CF), dict(cacross=CF / 2, cf=CF / 2)],
                         ids=["across", "cf", "both"])
def test_one_cell_is_a_single_pole(values):
    path = FeedbackPath(R_200M, cells=1, rswitch=0, **values)
    corner = 1 / (2 * math.pi * R_200M * CF)
    for frequency in (0.0, 1e3, corner, 1e5, 1e6):
        assert path.transimpedance(frequency) == pytest.approx(single_pole(R_200M, CF, frequency), rel=1e-12)
    assert path.f3db() == pytest.approx(corner, rel=1e-9)
    assert path.phase(10e3) == pytest.approx(-math.degrees(math.atan(10e3 / corner)), abs=1e-9)
    assert path.phase(100e3) == pytest.approx(-math.degrees(math.atan(100e3 / corner)), abs=1e-9)
    assert path.peaking() == 1.0
    assert path.effective_cf() == pytest.approx(CF, rel=1e-6)


def test_switch_adds_in_series():
    path = FeedbackPath(R_200M, cells=1, cf=CF, rswitch=SWITCH)
    for frequency in (0.0, 1e4, 1e6):
        expected = single_pole(R_200M, CF, frequency) - SWITCH
        assert path.transimpedance(frequency) == pytest.approx(expected, rel=1e-12)


def test_divider_scales_the_chain():
    path = path_for("1g", r=R_1G, cf=CF, rswitch=0)
    top, bottom = 700e3, 100e3
    tap = bottom * R_1G / (bottom + R_1G)
    expected = -R_1G * (top + tap) / tap
    assert path.dc() == pytest.approx(expected, rel=1e-12)
    assert path.beta(0.0) == pytest.approx(1 / 8, rel=1e-12)


def test_beta_by_hand():
    path = FeedbackPath(R_200M, cells=1, cf=CF, rswitch=0)
    cin, frequency = 5e-12, 20e3
    s = 2j * math.pi * frequency
    forward = 1 / R_200M + s * CF
    assert path.beta(frequency, cin) == pytest.approx(forward / (forward + s * cin), rel=1e-12)

    electrode = Electrode()
    cell = 1 / (electrode.rs + electrode.rel / (1 + s * electrode.rel * electrode.cel))
    assert path.beta(frequency, cin, electrode) == pytest.approx(forward / (forward + s * cin + cell), rel=1e-12)
    assert path.beta(frequency) == pytest.approx(1.0, rel=1e-12)


# ---- low-frequency share of the ground capacitance -----------------------------------
def share(nodes):
    """sum C_i x_i (1 - x_i) over the inner nodes of an even ladder, x the fraction from FB."""
    cells = len(nodes) + 1
    return sum(node * (index / cells) * (1 - index / cells) for index, node in enumerate(nodes, 1))


def test_line_loses_a_sixth():
    path = FeedbackPath(R_200M, cground=120e-15, rswitch=0, distributed=True)
    assert path.effective_cf() == pytest.approx(-20e-15, rel=1e-6)


@pytest.mark.parametrize("cells, fraction", [(2, 1 / 4), (8, 3 / 16), (16, 17 / 96)])
def test_ladder_share(cells, fraction):
    path = FeedbackPath(R_200M, cells=cells, cground=120e-15, rswitch=0)
    assert path.effective_cf() == pytest.approx(-120e-15 * fraction, rel=1e-6)
    assert fraction == (cells + 1) / (6 * cells)


def test_share_with_across_and_cf():
    path = FeedbackPath(R_200M, cground=100e-15, cacross=8e-15, cf=CF, rswitch=0)
    assert path.effective_cf() == pytest.approx(CF + 1e-15 - 100e-15 * 3 / 16, rel=1e-6)


def test_ladder_approaches_the_line():
    line = FeedbackPath(R_200M, cells=8, cground=100e-15, cacross=8e-15, cf=CF, rswitch=0, distributed=True)
    ladder = FeedbackPath(R_200M, cells=400, cground=100e-15, cacross=400e-15, cf=CF, rswitch=0)
    assert ladder.f3db() == pytest.approx(line.f3db(), rel=5e-3)
    assert ladder.phase(100e3) == pytest.approx(line.phase(100e3), abs=0.05)


# ---- the plan's peaking figures ----------------------------------------------------
@pytest.mark.parametrize("ratio, peaking, tolerance", PLAN_PEAKING, ids=["4cf", "6cf", "12cf"])
def test_plan_peaking(ratio, peaking, tolerance):
    path = FeedbackPath(R_200M, cground=ratio * CF, cf=CF, rswitch=0, distributed=True)
    assert path.peaking() == pytest.approx(peaking, abs=tolerance)


def test_peaking_grows_with_ground():
    found = [FeedbackPath(R_200M, cground=value, cf=CF).peaking() for value in (0, 100e-15, 160e-15, 200e-15)]
    assert found[0] == 1.0 and found == sorted(found) and found[-1] > 1.5


# ---- second opinion: the same ladder in ngspice -----------------------------------
def spice_lines(tag, path):
    """The path between fb_TAG and in_TAG of ideal parts, an ideal op-amp and 1 A into IN."""
    fb, node_in = f"fb_{tag}", f"in_{tag}"
    start = f"cha_{tag}"
    lines = []
    if path.divider:
        top = path.rdivider * path.divider
        lines += [f"RSW1_{tag} {fb} dtop_{tag} {path.rswitch:.12g}",
                  f"RTOP_{tag} dtop_{tag} tap_{tag} {top:.12g}",
                  f"RBOT_{tag} tap_{tag} 0 {top / (path.divider - 1):.12g}",
                  f"RSW2_{tag} tap_{tag} {start} {path.rswitch:.12g}",
                  f"CF_{tag} dtop_{tag} {node_in} {path.cf:.12g}",
                  f"CFC_{tag} {start} {node_in} {path.cf_chain:.12g}"]
    else:
        lines += [f"RSW_{tag} {fb} {start} {path.rswitch:.12g}",
                  f"CF_{tag} {start} {node_in} {path.cf:.12g}"]

    nodes = [start, *(f"n{index}_{tag}" for index in range(1, path.cells)), node_in]
    for index in range(path.cells):
        lines.append(f"R{index + 1}_{tag} {nodes[index]} {nodes[index + 1]} {path.r / path.cells:.12g}")
        if path.cacross:
            lines.append(f"CX{index + 1}_{tag} {nodes[index]} {nodes[index + 1]} {path.cacross:.12g}")
    for index, value in enumerate(path.nodes, 1):
        if value:
            lines.append(f"CG{index}_{tag} {nodes[index]} 0 {value:.12g}")

    lines += [f"IIN_{tag} 0 {node_in} dc 0 ac 1",
              f"EOA_{tag} {fb} 0 0 {node_in} 1e9"]
    return lines


def spice_control(tag):
    return [f"let rel_{tag} = v(fb_{tag}) / v(fb_{tag})[0]",
            f"let mag_{tag} = mag(rel_{tag})",
            f"let deg_{tag} = 57.29577951308232 * ph(rel_{tag})",
            f"meas ac f3db_{tag} when mag_{tag}=0.7071067811865476 fall=1",
            f"meas ac ph10k_{tag} find deg_{tag} at=10e3",
            f"meas ac ph100k_{tag} find deg_{tag} at=100e3",
            f"meas ac peak_{tag} max mag_{tag}"]


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain_rc")
    body, control = [], ["ac dec 2000 1 1e8"]
    for tag, path in SPICE_CASES.items():
        body += spice_lines(tag, path)
        control += spice_control(tag)
    return simulate(folder, "chain RC ladders of ideal parts", "", body, control)


@pytest.mark.parametrize("tag", SPICE_CASES)
def test_ngspice_agrees(spice, tag):
    path = SPICE_CASES[tag]
    assert printed(spice, f"f3db_{tag}") == pytest.approx(path.f3db(), rel=SPICE_TOLERANCE)
    for frequency in (10e3, 100e3):
        name = f"ph{frequency / 1e3:g}k_{tag}"
        assert printed(spice, name) == pytest.approx(path.phase(frequency), rel=SPICE_TOLERANCE)
    assert printed(spice, f"peak_{tag}") == pytest.approx(path.peaking(), rel=SPICE_TOLERANCE)


# ---- unequal node capacitances -----------------------------------------------------
UNEQUAL = [30e-15, 5e-15, 10e-15, 5e-15, 20e-15, 5e-15, 2e-15]


@pytest.mark.parametrize("nodes", [UNEQUAL, UNEQUAL[::-1]], ids=["fb_heavy", "in_heavy"])
def test_unequal_nodes_share(nodes):
    path = FeedbackPath(R_200M, cground=nodes, cf=CF, rswitch=0)
    assert path.effective_cf() == pytest.approx(CF - share(nodes), rel=1e-6)


def test_either_order_without_switch():
    forward = FeedbackPath(R_200M, cground=UNEQUAL, cf=CF, rswitch=0)
    backward = FeedbackPath(R_200M, cground=UNEQUAL[::-1], cf=CF, rswitch=0)
    frequencies = np.logspace(2, 7, 51)
    assert np.allclose(forward.transimpedance(frequencies), backward.transimpedance(frequencies), rtol=1e-12)
    assert forward.f3db() == pytest.approx(backward.f3db(), rel=1e-9)


def test_middle_node_weighs_most():
    middle = [0, 0, 0, 40e-15, 0, 0, 0]
    end = [40e-15, 0, 0, 0, 0, 0, 0]
    assert share(middle) > share(end)
    found = {name: FeedbackPath(R_200M, cground=nodes, cf=CF, rswitch=0) for name, nodes in
             (("middle", middle), ("end", end), ("end_reversed", end[::-1]))}
    assert found["middle"].f3db() > found["end"].f3db()
    assert found["end"].f3db() == pytest.approx(found["end_reversed"].f3db(), rel=1e-9)


@pytest.mark.parametrize("nodes", [[80e-15, 20e-15] + [20e-15] * 5, [20e-15] * 5 + [20e-15, 80e-15]],
                         ids=["heavy_first", "heavy_last"])
def test_heavy_end_node_peaks_less(nodes):
    heavy = FeedbackPath(R_200M, cground=nodes, cf=20e-15, rswitch=0)
    mirrored = FeedbackPath(R_200M, cground=nodes[::-1], cf=20e-15, rswitch=0)
    even = FeedbackPath(R_200M, cground=sum(nodes), cf=20e-15, rswitch=0)
    assert heavy.peaking() < even.peaking()
    assert heavy.peaking() == pytest.approx(mirrored.peaking(), rel=1e-9)


# ---- largest Cf for a bandwidth ------------------------------------------------------
def test_largest_cf_holds_the_bandwidth():
    path = FeedbackPath(R_200M, cground=100e-15, cacross=5e-15, cf=CF)
    found = largest_cf(path, 10e3)
    assert dataclasses.replace(path, cf=found).f3db() == pytest.approx(10e3, rel=1e-6)
    assert dataclasses.replace(path, cf=found * 1.001).f3db() < 10e3
    assert dataclasses.replace(path, cf=found * 0.999).f3db() > 10e3


@dataclasses.dataclass(frozen=True)
class Bumps:
    """A stand-in path whose f3db over Cf is a sum of bumps, so that it crosses 10 kHz more than once."""

    cf: float = 0.0
    centres: tuple = ()
    ground_total: float = 0.0
    cacross: float = 0.0
    cf_chain: float = 0.0

    def dc(self):
        return -R_200M

    def f3db(self):
        return 2e3 + sum(20e3 * math.exp(-((self.cf - centre) / 30e-15) ** 2) for centre in self.centres)


@pytest.mark.parametrize("centres", [(100e-15,), (60e-15, 200e-15), (200e-15, 60e-15)],
                         ids=["one", "low_first", "high_first"])
def test_largest_cf_takes_the_last_crossing(centres):
    found = largest_cf(Bumps(centres=centres), 10e3)
    last = max(centres) + 30e-15 * math.sqrt(math.log(20 / 8))
    assert found == pytest.approx(last, rel=1e-6)


def test_bare_chain_never_rolls_off():
    # Capacitance to ground alone makes |Z| rise without bound, since Y21 falls to zero.
    path = FeedbackPath(R_200M, cground=100e-15, cf=0.0)
    with pytest.raises(ModelError, match="still rises"):
        path.peaking()
    with pytest.raises(ModelError, match="outside the sweep"):
        path.f3db()


def test_overflow_fails():
    path = FeedbackPath(R_200M, cground=300e-15, cf=CF, distributed=True)
    with pytest.raises(ModelError, match="overflow"):
        path.transimpedance(np.logspace(3, 10, 8))
    with pytest.raises(ModelError, match="overflow"):
        path.beta(1e10)


def test_largest_cf_out_of_reach():
    path = FeedbackPath(R_200M, cground=100e-15, cf=CF)
    with pytest.raises(ModelError, match="no cf up to"):
        largest_cf(path, 1e9)


# ---- comparison with a bench -----------------------------------------------------
def figures():
    return read_figures(CASES / "chain_rc_typical.txt")


def predicted():
    return {name: model for name, _, model, _, _, _ in compare(figures(), ("200m", "1g"))}


def verdicts(values):
    return {name: ok for name, _, _, _, _, ok in compare(values, ("200m", "1g"))}


def test_typical_run_passes_at_both_gains():
    assert all(verdicts(figures()).values())
    assert main(["--compare", str(CASES / "chain_rc_typical.txt")]) == 0


@pytest.mark.xfail(strict=True, reason="the case's 1 GV/A figures were set on the model that counted CF200M "
                                       "twice, and its f3db_1g lies 9.8 % under the model")
def test_case_passes():
    assert all(verdicts(read_figures(CASES / "chain_rc_figures.txt")).values())


def test_cf200m_counted_twice_fails():
    # The old construction added CF200M across the chain on top of the built Cf, which holds it already.
    values = figures()
    counted_once = bench_path(values, "1g", 8, SWITCH)
    counted_twice = dataclasses.replace(counted_once, cf_chain=values["cf_200m_ff"] * 1e-15)
    old = {name: (model, off, ok) for name, _, model, off, _, ok in judge(counted_twice, values, "1g")}
    new = {name: (model, off, ok) for name, _, model, off, _, ok in judge(counted_once, values, "1g")}
    assert old["f3db_1g_khz"][0] == pytest.approx(2.65, abs=0.01)
    assert 0.05 < old["f3db_1g_khz"][1] < 0.20 and old["f3db_1g_khz"][2] is False
    assert new["f3db_1g_khz"][0] == pytest.approx(3.06, abs=0.01)
    assert abs(new["f3db_1g_khz"][1]) < 0.01 and new["f3db_1g_khz"][2] is True


def test_tolerance_is_five_percent():
    assert F3DB_TOLERANCE == 0.05


@pytest.mark.parametrize("gain, other", [("200m", "1g"), ("1g", "200m")])
@pytest.mark.parametrize("factor, ok", [(1 + F3DB_TOLERANCE + 0.005, False), (1 + F3DB_TOLERANCE - 0.005, True),
                                        (1 - F3DB_TOLERANCE - 0.005, False), (1 - F3DB_TOLERANCE + 0.005, True),
                                        (2.0, False), (0.5, False)],
                         ids=["high_past", "high_within", "low_past", "low_within", "double", "half"])
def test_f3db_tolerance(gain, other, factor, ok):
    model = predicted()
    values = {**figures(), f"f3db_{gain}_khz": model[f"f3db_{gain}_khz"] * factor,
              f"f3db_{other}_khz": model[f"f3db_{other}_khz"]}
    found = verdicts(values)
    assert found[f"f3db_{gain}_khz"] is ok and found[f"f3db_{other}_khz"]


@pytest.mark.parametrize("shift, ok", [(PHASE_TOLERANCE + 0.5, False), (PHASE_TOLERANCE - 0.5, True),
                                       (-PHASE_TOLERANCE - 0.5, False), (-PHASE_TOLERANCE + 0.5, True)],
                         ids=["lead_past", "lead_within", "lag_past", "lag_within"])
def test_phase_tolerance(shift, ok):
    model = predicted()
    values = {**figures(), "ph10k_1g_deg": model["ph10k_1g_deg"] + shift}
    assert verdicts(values)["ph10k_1g_deg"] is ok


@pytest.mark.parametrize("name", ["ph10k_200m_deg", "ph100k_200m_deg", "ph10k_1g_deg", "ph100k_1g_deg"])
def test_swapped_phase_sign_fails(name):
    values = {**figures(), name: -predicted()[name]}
    assert verdicts(values)[name] is False


@pytest.mark.parametrize("off, good", [("f3db_200m_khz", "f3db_1g_khz"), ("f3db_1g_khz", "f3db_200m_khz")],
                         ids=["200m_off", "1g_off"])
def test_either_gain_fails_the_run(tmp_path, capsys, off, good):
    model = predicted()
    values = {**figures(), off: model[off] * 1.5, good: model[good]}
    path = tmp_path / "figures.txt"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    assert main(["--compare", str(path)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL {off}:" in out and f"pass {good}:" in out
    assert "chain RC: 5 of 6 figures within tolerance" in out


def test_phase_wraps_round():
    model = predicted()
    values = {**figures(), "ph100k_1g_deg": model["ph100k_1g_deg"] + 360}
    assert verdicts(values)["ph100k_1g_deg"]


@pytest.mark.parametrize("case, message", [
    ("chain_rc_garbled", "f3db_1g_khz is not a number"),
    ("chain_rc_missing", "lack ph100k_1g_deg"),
    ("chain_rc_negative", "c_ground_ff must be zero or more"),
    ("chain_rc_no_equals", "not a name = number line"),
    ("chain_rc_absent", "cannot read"),
])
def test_bad_figures_fail(capsys, case, message):
    assert main(["--compare", str(CASES / f"{case}.txt")]) == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", "holds no figures"),
    ("# nothing but a comment\n", "holds no figures"),
    ("c_ground_ff = 1\nc_ground_ff = 1\n", "given twice"),
    ("f3db_200m_khz = nan\n", "not finite"),
    ("f3db_200m_khz = 12k\n", "not a number"),
])
def test_bad_figure_text(tmp_path, text, message):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        read_figures(path)


def test_zero_bench_resistance_fails():
    with pytest.raises(ModelError, match="r_chain_1g_ohm must be more than zero"):
        compare({**figures(), "r_chain_1g_ohm": 0.0}, ("200m", "1g"))


# ---- command line ------------------------------------------------------------------
def test_printed_figures(capsys):
    assert main(["--gain", "200m", "--r", "200e6", "--cells", "8", "--cground", "60e-15",
                 "--cacross", "10e-15", "--cf", "40e-15", "--cin", "2e-12", "--electrode"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    path = FeedbackPath(R_200M, cground=60e-15, cacross=10e-15, cf=CF)
    assert float(lines["f3db_200m_khz"]) == pytest.approx(path.f3db() / 1e3, rel=1e-5)
    assert float(lines["peak_200m"]) == pytest.approx(path.peaking(), rel=1e-5)
    assert float(lines["ph10k_200m_deg"]) == pytest.approx(path.phase(10e3), rel=1e-5)
    assert float(lines["ph100k_200m_deg"]) == pytest.approx(path.phase(100e3), rel=1e-5)
    beta = path.beta(100e3, 2e-12, Electrode())
    assert float(lines["beta100k_200m"]) == pytest.approx(abs(beta), rel=1e-5)
    assert float(lines["beta100k_200m_deg"]) == pytest.approx(math.degrees(np.angle(beta)), rel=1e-5)
    assert {"zdc_200m_ohm", "cf_eff_200m_ff", "beta10k_200m", "beta1meg_200m_deg"} <= set(lines)


def test_node_list_on_the_command_line(capsys):
    nodes = ",".join(f"{value:g}" for value in UNEQUAL)
    assert main(["--gain", "200m", "--r", "200e6", "--cground", nodes, "--cf", "40e-15", "--rswitch", "0"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["cf_eff_200m_ff"]) == pytest.approx((CF - share(UNEQUAL)) * 1e15, rel=1e-5)


@pytest.mark.parametrize("argv, message", [
    (["--gain", "200m", "--cf", "40e-15"], "needs --r and --cf"),
    (["--gain", "200m", "--r=-200e6", "--cf", "40e-15"], "r must be more than zero"),
    (["--gain", "200m", "--r", "200e6", "--cf=-40e-15"], "cf must be zero or more"),
    (["--gain", "200m", "--r", "200e6", "--cf", "40e-15", "--cground", "1e-15,2e-15"], "7 inner nodes"),
    (["--gain", "200m", "--r", "200e6", "--cf", "40e-15", "--cground", "60f"], "numbers with commas"),
    (["--gain", "200m", "--r", "200e6", "--cf", "40e-15", "--k", "8"], "belong to the 1g path"),
    (["--gain", "200m", "--r", "200e6", "--cf", "0"], "holds no capacitance"),
    (["--gain", "200m", "--r", "200e6", "--cf", "40e-15", "--beta-at", "1e4,-1e5"], "--beta-at must be zero"),
    (["--gain", "200m", "--r", "200e6", "--cf", "40e-15", "--gains", "200m"], "--gains belongs to --compare"),
    (["--compare", str(CASES / "chain_rc_figures.txt"), "--gains", "2m"], "--gains takes 200m and 1g"),
    (["--compare", str(CASES / "chain_rc_figures.txt"), "--gains", "1g,1g"], "names a gain twice"),
    (["--compare", str(CASES / "chain_rc_figures.txt"), "--cf", "40e-15"], "takes only --cells"),
    (["--compare", str(CASES / "chain_rc_figures.txt"), "--electrode"], "takes only --cells"),
    (["--compare", str(CASES / "chain_rc_figures.txt"), "--cells", "0"], "cells must be a whole number"),
])
def test_bad_command_lines(capsys, argv, message):
    assert main(argv) == 2
    assert message in capsys.readouterr().err


# ---- inputs the model refuses --------------------------------------------------------
@pytest.mark.parametrize("values, message", [
    (dict(r=0.0), "r must be more than zero"),
    (dict(r=-1e6), "r must be more than zero"),
    (dict(r=float("nan")), "r must be a finite number"),
    (dict(r="200e6"), "r must be a finite number"),
    (dict(r=200e6, cells=0), "cells must be a whole number"),
    (dict(r=200e6, cells=8.0), "cells must be a whole number"),
    (dict(r=200e6, cells=True), "cells must be a whole number"),
    (dict(r=200e6, cground=-1e-15), "cground must be zero or more"),
    (dict(r=200e6, cground=[1e-15] * 6), "7 inner nodes"),
    (dict(r=200e6, cground=[1e-15] * 6 + [-1e-15]), "cground at node 7 must be zero or more"),
    (dict(r=200e6, cground=[1e-15] * 7, distributed=True), "one total cground"),
    (dict(r=200e6, cells=1, cground=1e-15), "no inner node"),
    (dict(r=200e6, cacross=float("inf")), "cacross must be a finite number"),
    (dict(r=200e6, rswitch=-1.0), "rswitch must be zero or more"),
    (dict(r=200e6, cf_chain=1e-15), "needs a divider"),
    (dict(r=200e6, divider=1.0), "ratio must be more than 1"),
    (dict(r=200e6, divider=8.0, rdivider=0.0), "rdivider must be more than zero"),
    (dict(r=200e6, distributed=1), "true or false"),
])
def test_bad_paths(values, message):
    with pytest.raises(ModelError, match=message):
        FeedbackPath(**values)


def test_bad_gain_and_electrode():
    with pytest.raises(ModelError, match="gain must be one of"):
        path_for("20m", r=R_200M, cf=CF)
    with pytest.raises(ModelError, match="only the 1g path has a divider"):
        path_for("200m", r=R_200M, cf=CF, divider=8.0)
    with pytest.raises(ModelError, match="electrode cel must be more than zero"):
        Electrode(cel=0.0)
    with pytest.raises(ModelError, match="cin must be zero or more"):
        FeedbackPath(R_200M, cf=CF).beta(1e4, cin=-1e-12)
