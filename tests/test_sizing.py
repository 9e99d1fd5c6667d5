# ---------------------------------------------------------------------------
# tests/test_sizing.py: op-amp sizing, budgets and the ngspice operating point
# ---------------------------------------------------------------------------
import dataclasses
import math
import tomllib
from pathlib import Path

import pytest

from cluster_clamp.sizing import ekv, opamp, spice

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "designs" / "clamp.toml"
KITS = ("sky130", "sg13g2")
NAMED = (opamp.Corner("tt", 27.0), opamp.Corner("ss", 85.0), opamp.Corner("ff", -40.0))


@pytest.fixture(scope="module")
def sized():
    """{kit: (inputs, fit, sizes)} of the committed fits, with Cps chosen by the loop."""
    found = {}
    for kit in KITS:
        inputs = opamp.inputs(DESCRIPTION, kit)
        fit = ekv.load(ekv.fit_path(kit), kit)
        found[kit] = (inputs, fit, opamp.size(kit, fit, inputs))
    return found


# ---- the zero-offset condition ----------------------------------------------------
def test_sized_op_amps_hold_the_balance(sized):
    for kit in KITS:
        sizes = sized[kit][2]
        assert opamp.check_balance(sizes) == pytest.approx(0.0, abs=1e-3)
        assert sizes.ratio("m4") / sizes.ratio("m3") == pytest.approx(2 * sizes.ratio("m5") / sizes.ratio("m6"), rel=1e-3)


@pytest.mark.parametrize("factor,holds", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_balance_just_inside_and_past_one_percent(sized, factor, holds):
    sizes = sized["sky130"][2]
    w, l = sizes.m4
    trial = dataclasses.replace(sizes, m4=(w * factor, l))
    if holds:
        opamp.check_balance(trial)
    else:
        with pytest.raises(opamp.SizingError, match="off by"):
            opamp.check_balance(trial)


def test_first_cut_breaks_the_balance_five_times():
    # The plan's first cut: M4 5/0.5, M3 30/5, M5 5/1.5, M6 8/1.5.
    first = opamp.Sizes("sky130", (60, 2), (30, 5), (5, 0.5), (5, 1.5), (8, 1.5), (1, 1.5), 3e-12, 50e3, 4e3)
    assert first.balance() == pytest.approx((10 / 6) / (2 * 5 / 8))
    with pytest.raises(opamp.SizingError):
        opamp.check_balance(first)


# ---- budgets: limits, senses and the worst corner ----------------------------------
@pytest.mark.parametrize("sense,limit,value,holds", [
    ("max", 1.0, 1.0, True), ("max", 1.0, 1.0001, False),
    ("min", 2.3, 2.3, True), ("min", 2.3, 2.2999, False),
    ("over", 16.0, 16.0001, True), ("over", 16.0, 16.0, False),
])
def test_budget_just_past_its_limit(sense, limit, value, holds):
    assert opamp.Budget("b", "typical", value, limit, sense, "V").holds is holds


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_budget_in_both_orders(order):
    budgets = [opamp.Budget("vclamp_low", "typical", 0.90, 1.0, "max", "V"),
               opamp.Budget("vclamp_low", "ss_m40C", 0.98, 1.0, "max", "V")]
    chosen = opamp.worst_budget([budgets[index] for index in order], "vclamp_low")
    assert chosen.corner == "ss_m40C"
    highs = [opamp.Budget("vclamp_high", "typical", 2.8, 2.38, "min", "V"),
             opamp.Budget("vclamp_high", "slow_hot", 2.45, 2.38, "min", "V")]
    assert opamp.worst_budget([highs[index] for index in order], "vclamp_high").corner == "slow_hot"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_margin_in_both_orders(order):
    found = [(("typical", "2m", "5pF"), (61.0, 1e6)), (("slow_hot", "2m", "5pF"), (55.0, 1e6))]
    chosen = dict(found[index] for index in order)
    assert opamp.worst(chosen)[0] == ("slow_hot", "2m", "5pF")


def test_unknown_budget_name_fails():
    with pytest.raises(opamp.SizingError, match="no budget named"):
        opamp.worst_budget([], "vclamp_low")


def test_budgets_of_the_sized_design(sized):
    for kit in KITS:
        inputs, fit, sizes = sized[kit]
        found = opamp.budgets(sizes, inputs, fit)
        for name in ("vclamp_low", "vclamp_high", "out_high", "out_low_2m", "idd_2m", "idd_200m", "idd_1g",
                     "idd_2m_tail_x2", "idd_200m_tail_x2", "idd_1g_tail_x2"):
            assert opamp.worst_budget(found, name).holds, (kit, name)
        assert len([budget for budget in found if budget.name == "vclamp_low"]) == 9


@pytest.mark.xfail(strict=True, reason="listed miss: the pixel area estimate is over 9200 um2 with the feedback network as drawn today (6657.9 um2)")
@pytest.mark.parametrize("kit", KITS)
def test_pixel_area_budget(sized, kit):
    inputs, fit, sizes = sized[kit]
    assert opamp.worst_budget(opamp.budgets(sizes, inputs, fit), "pixel_area").holds


def test_matched_gate_areas_by_hand():
    # Finger plans: the pair 12 fingers of 15/2 um, the load 10 of 7.5/5 um, the bias mirror 24 of 2/3 um, dummies included.
    from cluster_clamp.description import read
    cells, _ = read(DESCRIPTION)
    assert opamp.gate_area(cells["diff_pair"]) == pytest.approx(12 * 15 * 2)
    assert opamp.gate_area(cells["current_mirror_load"]) == pytest.approx(10 * 7.5 * 5)
    assert opamp.gate_area(cells["current_mirror_bias"]) == pytest.approx(24 * 2 * 3)


def test_pixel_area_by_hand(sized):
    sizes = sized["sky130"][2]
    factor = (982.3 + 811.9 + 564.1) / (360 + 375 + 144)
    assert opamp.layout_factor() == pytest.approx(factor)
    gates = 2 * sizes.m1[0] * sizes.m1[1] + 2 * sizes.m3[0] * sizes.m3[1] + sizes.m4[0] * sizes.m4[1] \
        + sizes.m5[0] * sizes.m5[1] + sizes.m6[0] * sizes.m6[1]
    area = opamp.pixel_area(sizes)
    assert area["opamp"] == pytest.approx(gates * factor)
    assert area["cps"] == pytest.approx(sizes.cps / 2e-15)
    assert area["total"] == pytest.approx(max(gates * factor, sizes.cps / 2e-15) + 6657.9 + 300)


def test_missing_matched_cell_fails(tmp_path):
    path = description_with(tmp_path, "[cell.current_mirror_bias]", "[cell.current_mirror_bias_old]")
    with pytest.raises(opamp.SizingError, match="lacks the matched cells current_mirror_bias"):
        opamp.layout_factor(path)


def test_headroom_by_hand(sized):
    inputs, fit, sizes = sized["sky130"]
    corner = opamp.Corner("ss", 85.0)
    nfet = fit.device("nfet", "ss", 85)
    pfet = fit.device("pfet", "ss", 85)
    tail = inputs.tail_ua * 1e-6
    vgs1 = nfet.vgs(tail / 2, *sizes.m1)
    found = {budget.name: budget for budget in opamp.headroom(sizes, inputs, fit, corner)}
    assert found["vclamp_high"].value == pytest.approx(3.0 - pfet.vgs(tail / 2, *sizes.m3) + vgs1 - nfet.vdsat(tail / 2, *sizes.m1))
    assert found["vclamp_high"].limit == pytest.approx(2.3 + 4 * ekv.thermal_voltage(85.0))
    assert found["vclamp_low"].value == pytest.approx(vgs1 + nfet.vdsat(tail, *sizes.m6))


def test_tail_at_twice_its_width_doubles_the_tail(sized):
    inputs, fit, sizes = sized["sky130"]
    corner = opamp.Corner("tt", 27.0)
    single = opamp.operating(sizes, inputs, fit, corner, 1.65)["tail"]
    double = opamp.operating(sizes.with_tail(2.0), inputs, fit, corner, 1.65)["tail"]
    assert double == pytest.approx(2 * single, rel=0.02)


# ---- loop: the chosen Cps and the planted quarter ------------------------------------
def test_chosen_cps_is_the_smallest_that_holds(sized):
    for kit in KITS:
        inputs, fit, sizes = sized[kit]
        wanted = opamp.PM_MIN + inputs.pm_margin_deg
        assert opamp.worst(opamp.margins(sizes, inputs, fit))[1][0] >= wanted
        assert sizes.cps >= inputs.cps_min_pf * 1e-12 - 1e-18
        smaller = sizes.cps - inputs.cps_step_pf * 1e-12
        if smaller >= inputs.cps_min_pf * 1e-12 - 1e-18:
            assert opamp.worst(opamp.margins(sizes, inputs, fit, cps=smaller))[1][0] < wanted, kit


@pytest.mark.parametrize("floor, chosen", [(0.25, 2.5), (2.4, 2.5), (2.5, 2.5), (2.6, 2.75), (4.5, 4.5)])
def test_cps_floor_rounds_up_to_the_grid(sized, floor, chosen):
    inputs, fit, sizes = sized["sky130"]
    trial = dataclasses.replace(inputs, rps_gm4=2.0, cps_min_pf=floor)
    base = dataclasses.replace(sizes, rps=45840.0)
    assert opamp.choose_cps(base, trial, fit) == pytest.approx(chosen * 1e-12)


def test_cps_floor_past_the_largest_fails(sized):
    inputs, fit, sizes = sized["sky130"]
    with pytest.raises(opamp.SizingError, match="no Cps up to"):
        opamp.choose_cps(sizes, dataclasses.replace(inputs, cps_min_pf=8.25), fit)


def test_quarter_cps_falls_below_45_degrees(sized):
    for kit in KITS:
        inputs, fit, sizes = sized[kit]
        assert opamp.worst(opamp.margins(sizes, inputs, fit, cps=sizes.cps / 4))[1][0] < opamp.PM_MIN, kit


# ---- the description holds what the sizing computes --------------------------------
def test_description_holds_the_sized_tables(sized):
    data = tomllib.loads(DESCRIPTION.read_text())
    assert opamp.MARKER in DESCRIPTION.read_text()
    for kit in KITS:
        sizes = sized[kit][2]
        table = data["sized"][kit]
        for name in ("m1", "m3", "m4", "m5", "m6", "mb"):
            assert table[name] == pytest.approx(list(getattr(sizes, name)), rel=1e-3), (kit, name)
        for name in ("cps", "rps", "rph"):
            assert table[name] == pytest.approx(getattr(sizes, name), rel=1e-3), (kit, name)


def test_write_keeps_the_description_above_the_marker(tmp_path, sized):
    path = tmp_path / "clamp.toml"
    path.write_text(DESCRIPTION.read_text())
    opamp.write_sized(path, [opamp.sized_table(sized["sky130"][2])])
    text = path.read_text()
    assert text.split(opamp.MARKER)[0] == DESCRIPTION.read_text().split(opamp.MARKER)[0]
    assert "[sized.sky130]" in text and "[sized.sg13g2]" not in text


# ---- inputs ------------------------------------------------------------------------
def description_with(tmp_path, old, new):
    text = DESCRIPTION.read_text()
    assert old in text
    path = tmp_path / "clamp.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_description_fails(tmp_path):
    with pytest.raises(opamp.SizingError, match="cannot read"):
        opamp.inputs(tmp_path / "absent.toml")


def test_garbled_description_fails(tmp_path):
    with pytest.raises(opamp.SizingError, match="not valid TOML"):
        opamp.inputs(description_with(tmp_path, "[sizing]\n", "[sizing\n"))


@pytest.mark.parametrize("old,new,message", [
    ("tail_ua       = 6.0", "tail_ua       = -6.0", "sizing.tail_ua must be a positive number"),
    ("tail_ua       = 6.0", 'tail_ua       = "six"', "sizing.tail_ua must be a positive number"),
    ("tail_ua       = 6.0\n", "", "sizing.tail_ua must be a positive number, not None"),
    ("chain_cells   = 8", "chain_cells   = 8.5", "sizing.chain_cells must be a whole number"),
    ("tail_ua       = 6.0", "tail_ua       = 6.0\ntial_ua = 6.0", "sizing.tial_ua is not a sizing entry"),
    ("pair_ic = 0.6", "pair_icc = 0.6", "sizing.sg13g2.pair_icc is not a sizing entry"),
])
def test_bad_sizing_entries_fail(tmp_path, old, new, message):
    with pytest.raises(opamp.SizingError, match=message):
        opamp.inputs(description_with(tmp_path, old, new), "sg13g2")


def test_kit_entries_replace_the_common_ones():
    assert opamp.inputs(DESCRIPTION, "sky130").pair_ic == 0.2
    assert opamp.inputs(DESCRIPTION, "sg13g2").pair_ic == 0.6


def test_nokit_is_refused(capsys):
    assert opamp.main(["--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_fit_file_fails(tmp_path, sized):
    inputs = sized["sky130"][0]
    with pytest.raises(ekv.FitError, match="cannot read the fit"):
        opamp.size("sky130", ekv.load(tmp_path / "sky130_ekv.toml"), inputs)


# ---- ngspice operating point against the EKV prediction ----------------------------
# The kits' own saturation voltage is a different quantity from the EKV figure in places:
# SKY130's BSIM4 gives about 2 UT over Abulk in weak inversion, and SG13G2's PSP gives
# the mirror's vdss below 2 UT sqrt(IC + 0.25) + 3 UT in moderate inversion.
VDSAT_MISSES = {("sky130", device) for device in ("mb", "m6", "m1a", "m1b", "m5")} | \
               {("sg13g2", device) for device in ("m3", "m2", "m4")}


@pytest.fixture(scope="module")
def operating_points(sized, tmp_path_factory):
    found = {}
    for kit in KITS:
        inputs, fit, sizes = sized[kit]
        for corner in NAMED:
            folder = tmp_path_factory.mktemp(f"op_{kit}_{corner.name}")
            found[(kit, corner.name)] = opamp.compare_op(sizes, inputs, fit, corner, folder)
    return found


def op_cases():
    cases = []
    for kit in KITS:
        for corner in NAMED:
            for device in opamp.OP_DEVICES:
                for quantity in opamp.TOLERANCE:
                    marks = ()
                    if quantity == "vdsat" and (kit, device) in VDSAT_MISSES:
                        marks = pytest.mark.xfail(strict=True, reason=f"listed miss: {kit} {device} Vdsat against the kit's own saturation voltage")
                    cases.append(pytest.param(kit, corner.name, device, quantity, marks=marks, id=f"{kit}-{corner.name}-{device}-{quantity}"))
    return cases


@pytest.mark.parametrize("kit,corner,device,quantity", op_cases())
def test_operating_point_against_ekv(operating_points, kit, corner, device, quantity):
    rows = {(row[0], row[1]): row for row in operating_points[(kit, corner)]}
    _, _, simulated, model, off, tolerance = rows[(device, quantity)]
    assert abs(off) <= tolerance, f"ngspice {simulated:.4g}, EKV {model:.4g}, {100 * off:+.1f} %"


@pytest.mark.parametrize("kit", KITS)
def test_gate_voltages_and_supply_against_ekv(operating_points, kit):
    for corner in NAMED:
        for name, quantity, simulated, model, off, tolerance in operating_points[(kit, corner.name)]:
            if quantity in ("vgs", "idd"):
                assert abs(off) <= tolerance, (corner.name, name, quantity, simulated, model)


def test_op_amp_that_does_not_settle_fails(sized, tmp_path):
    inputs, fit, sizes = sized["sky130"]
    broken = dataclasses.replace(sizes, m1=(sizes.m1[0], 0.2))
    with pytest.raises((opamp.SizingError, ekv.FitError, spice.SpiceError)):
        opamp.compare_op(broken, inputs, fit, opamp.Corner("tt", 27.0), tmp_path)


# ---- chain bias against a second simulation of one cell ----------------------------
# Within a factor of 1.6 either way. SG13G2's follower sits near IC = 0.003, below most of the fit window.
CHAIN_SPREAD = math.log(1.6)


@pytest.mark.parametrize("kit,part", [
    ("sky130", "cell"), ("sky130", "sink"), ("sg13g2", "cell"),
    pytest.param("sg13g2", "sink", marks=pytest.mark.xfail(strict=True, reason="listed miss: the EKV follower current is half of ngspice's in deep weak inversion")),
])
def test_chain_cell_against_ngspice(sized, kit, part, tmp_path):
    inputs, fit, _ = sized[kit]
    corner = opamp.Corner("tt", 27.0)
    bias = opamp.chain_bias(inputs, fit, corner, 200e6)
    sim = spice.simulation(kit)
    body = ["va a 0 1.65", "vb b 0 1.651", f"vc s g {bias['vc']:.6f}", "vsupply vdd 0 3.3", f"vf gf 0 {bias['vc']:.6f}",
            sim.instance("pa", "pfet", "a", "g", "s", "a", inputs.chain_w, inputs.chain_l),
            sim.instance("pb", "pfet", "b", "g", "s", "b", inputs.chain_w, inputs.chain_l),
            "vfollow vdd df 0", sim.instance("mf", "nfet", "df", "gf", "0", "0", inputs.follower_w, inputs.follower_l)]
    text = spice.run(sim, tmp_path, "one chain cell at the EKV Vc", "tt", 27.0, body, ["op", "print i(vb)", "print i(vfollow)"])
    simulated = {"cell": 1e-3 / abs(spice.printed(text, "i(vb)")), "sink": abs(spice.printed(text, "i(vfollow)"))}
    model = {"cell": 200e6 / inputs.chain_cells, "sink": bias["sink"]}
    assert abs(math.log(model[part] / simulated[part])) < CHAIN_SPREAD, (simulated[part], model[part])
