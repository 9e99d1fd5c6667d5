# ---------------------------------------------------------------------------
# test_mismatch.py: chain mismatch prediction and bench draw
# ---------------------------------------------------------------------------
import math
import os
import shutil
from pathlib import Path

import pytest

from cluster_clamp.blocks.pseudo_resistor_chain import PseudoResistorChain
from cluster_clamp.description import read
from cluster_clamp.kits import UnknownKit, sky130
from cluster_clamp.primitives.poly_divider import PolyDivider
from cluster_clamp.sizing import mismatch
from cluster_clamp.sizing.mismatch import Bias, Matching, MismatchError
from ngspice_deck import library, printed, simulate

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
KIT_FILES = ("sky130.lib.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_resistors.spice")

# Expression against ngspice's own sensitivity of ln V to each device's threshold.
SENSITIVITY_TOLERANCE = 0.10
OFFSET = 1e-3


def hand_bias():
    return Bias({"PA": 20.0, "PB": 20.0, "MBI": 18.0, "MCS": 18.0}, {"PA": 0.5, "PB": 0.5}, 1.0, 0.8, 0.74, 6e-8)


def hand_matching():
    return Matching({NFET: 8.2e-3, PFET: 12e-3}, 0.0464, 0.063, "sky130_fd_pr__res_xhigh_po", Path("."))


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The files of the kit that the matching is read from, under a PDK root of their own."""
    source = Path(library()).parent
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in KIT_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old} is not in {path}"
    path.write_text(text.replace(old, new))


# ---- matching from the kit ------------------------------------------------------
def test_matching_is_read_from_the_files(kit_copy):
    edit(kit_copy / "continuous/models_global.spice", "pfet_g5v0d10v5 = 1.200e-02", "pfet_g5v0d10v5 = 2.500e-02")
    found = mismatch.matching("sky130")
    assert found.threshold[PFET] == pytest.approx(2.5e-2)
    assert found.sigma_vt(PFET, 8, 1) == pytest.approx(2.5e-2 / math.sqrt(8))
    assert found.threshold[NFET] > 0 and found.resistor_body > 0 and found.resistor_head > 0


def test_mismatch_factor_scales_the_draw(kit_copy):
    base = mismatch.matching("sky130").threshold[NFET]
    text = (kit_copy / "sky130.lib.spice").read_text()
    start = text.index(".lib tt_mm")
    end = text.index(".endl", start)
    part = text[start:end].replace(".param mismatch_factor=1", ".param mismatch_factor=2")
    (kit_copy / "sky130.lib.spice").write_text(text[:start] + part + text[end:])
    assert mismatch.matching("sky130").threshold[NFET] == pytest.approx(2 * base)


@pytest.mark.parametrize("name", KIT_FILES)
def test_missing_model_file(kit_copy, name):
    (kit_copy / name).unlink()
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.matching("sky130")


@pytest.mark.parametrize("file, old, new, message", [
    ("continuous/models_global.spice", "pfet_g5v0d10v5 = 1.200e-02", "pfet_g5v0d10v5 = 1.2e-02x", "as a number"),
    ("continuous/models_global.spice", "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03",
     "+ sw_mm_vth0_nfet_gone = 8.200e-03", "no parameter"),
    ("continuous/models_fet.spice", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
     "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*mult)", "sqrt"),
    ("continuous/models_fet.spice", "Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model",
     "+ mulu0 = {1+MC_MM_SWITCH*AGAUSS(0,0.01,1)}\nMsky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model", "form"),
    ("continuous/models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n* + mulvsat = sw_vsat_sky130_fd_pr__pfet_g5v0d10v5",
     "AGAUSS(0,1.0,one)/sqrt(l*w*mult)}\n* + mulvsat = sw_vsat_sky130_fd_pr__pfet_g5v0d10v5", "mismatch draw"),
    ("continuous/models_fet.spice", "Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model",
     "+ mulu0 = {1+sw_mm_u0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n"
     "Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model", "sw_mm_u0 too"),
    ("continuous/models_global.spice", ".option scale=1.0u", ".option scale=1.0", "scale"),
    ("sky130.lib.spice", ".lib tt_mm", ".lib tt_nomm", "tt_mm"),
    ("continuous/models_resistors.spice", "sw_mm_sky130_fd_pr__res_xhigh_po*", "sw_mm_other*", "terms on"),
], ids=["value", "coefficient", "area", "other_term", "draw", "mobility", "scale", "corner", "resistor"])
def test_garbled_model_file(kit_copy, file, old, new, message):
    edit(kit_copy / file, old, new)
    with pytest.raises(MismatchError, match=message):
        mismatch.matching("sky130")


def test_unknown_kit():
    with pytest.raises(UnknownKit, match="nokit"):
        mismatch.matching("nokit")
    assert mismatch.main(["--kit", "nokit"]) == 2


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MismatchError, match="PDK_ROOT"):
        mismatch.matching("sky130")


def test_kit_folder_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MismatchError, match="does not exist"):
        mismatch.matching("sky130")


# ---- prediction ------------------------------------------------------------------
def test_hand_calculation():
    chain = PseudoResistorChain()
    found = mismatch.predict(chain, hand_matching(), hand_bias(), sky130)

    # 8/1 pfets: 12 mV / sqrt(8); 1/1 follower: 8.2 mV; 1/2 sink: 8.2 mV / sqrt(2)
    pfet, follower, sink = 12e-3 / math.sqrt(8), 8.2e-3, 8.2e-3 / math.sqrt(2)
    assert found.sigma_vt == pytest.approx({"PA": pfet, "PB": pfet, "MBI": follower, "MCS": sink})
    assert found.parts["PA"] == pytest.approx(0.5 * 20 * 4.2426e-3, rel=1e-4)
    assert found.parts["MBI"] == pytest.approx(20 * 8.2e-3)
    assert found.parts["MCS"] == pytest.approx(20 * 18 / 18 * 5.798e-3, rel=1e-3)
    assert found.cell == pytest.approx(0.20963, rel=1e-4)
    assert found.chain == pytest.approx(0.20963 / math.sqrt(8), rel=1e-4)
    assert found.replica == pytest.approx(0.20963 / math.sqrt(32), rel=1e-4)
    assert found.gain_chains == pytest.approx(0.20963 * math.sqrt(1 / 8 + 1 / 32), rel=1e-4)
    assert found.dominant() == "MBI"


def test_sink_slope_ratio_and_resistance_ratio():
    chain = PseudoResistorChain()
    operating = Bias({"PA": 20.0, "PB": 20.0, "MBI": 18.0, "MCS": 9.0}, {"PA": 0.5, "PB": 0.5}, 1.2, 0.8, 0.74, 6e-8)
    found = mismatch.predict(chain, hand_matching(), operating, sky130)
    assert found.parts["MCS"] == pytest.approx(1.2 * 20 * 0.5 * 8.2e-3 / math.sqrt(2))
    assert found.parts["PB"] == pytest.approx(1.2 * 0.5 * 20 * 12e-3 / math.sqrt(8))


@pytest.mark.parametrize("sizes, expected", [
    ({"bias_w": 1.0, "bias_l": 1.0, "sink_w": 4.0, "sink_l": 8.0}, "MBI"),
    ({"bias_w": 4.0, "bias_l": 8.0, "sink_w": 1.0, "sink_l": 2.0}, "MCS"),
    ({"bias_w": 8.0, "bias_l": 8.0, "sink_w": 8.0, "sink_l": 8.0, "chain_w": 2.0, "chain_l": 0.5,
      "chain_fingers": 1}, "PB"),
], ids=["follower", "sink", "pfet"])
def test_dominant_device(sizes, expected):
    chain = PseudoResistorChain(**sizes)
    operating = Bias({"PA": 20.0, "PB": 20.0, "MBI": 18.0, "MCS": 18.0}, {"PA": 0.49, "PB": 0.51}, 1.0, 0.8, 0.74, 6e-8)
    assert mismatch.predict(chain, hand_matching(), operating, sky130).dominant() == expected


@pytest.mark.parametrize("parts, expected", [
    ({"MBI": 0.2, "MCS": 0.1}, "MBI"),
    ({"MBI": 0.1, "MCS": 0.2}, "MCS"),
    ({"PA": 0.3, "MBI": 0.2999}, "PA"),
    ({"PA": 0.2999, "MBI": 0.3}, "MBI"),
])
def test_largest_in_both_orders(parts, expected):
    assert mismatch.largest(parts) == expected


def test_equal_leaders_are_refused():
    with pytest.raises(MismatchError, match="equally"):
        mismatch.largest({"MBI": 0.2, "MCS": 0.2, "PA": 0.1})
    with pytest.raises(MismatchError, match="no parts"):
        mismatch.largest({})


def test_divider_hand_calculation():
    # 16 pieces of 0.69 by 15.85 um, 2 of them from TAP to BOT
    body = 2000 * (15.85 - 0.0592) / 0.634
    head = 188.2 / (0.634 + 1.41)
    piece = body + 2 * head
    relative = math.hypot(body / piece * 0.0464 / math.sqrt(0.69 * 15.85),
                          math.sqrt(2) * head / piece * 0.063 / math.sqrt(0.69))
    expected = relative * math.sqrt(14 / 16 ** 2 + 2 * (1 / 16 - 1 / 2) ** 2)
    assert mismatch.divider_sigma(PolyDivider(), sky130, hand_matching()) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.00925, rel=1e-2)


# ---- bias in ngspice ----------------------------------------------------------------
@pytest.fixture(scope="module")
def design_chain():
    cells, _ = read(DESIGN)
    return cells["pseudo_resistor_chain"]


@pytest.fixture(scope="module")
def design_bias(design_chain):
    return mismatch.bias(design_chain, "sky130")


def test_bias_is_at_the_chain_current(design_bias):
    assert design_bias.shares["PA"] + design_bias.shares["PB"] == pytest.approx(1, abs=1e-6)
    for device, slope in design_bias.slopes.items():
        assert 1.0 < design_bias.factor(device) < 3.0, device
    assert 0.9 < design_bias.ratio < 1.2
    assert 0.3 < design_bias.vbc < 1.8


def probe_cell(chain, name, offsets):
    """The lone cell with a source in series with each gate; a positive offset raises |Vt|."""
    single = chain.single()
    pfet, nfet = sky130.MODELS["pfet"], sky130.MODELS["nfet"]
    size = f"W={chain.chain_w:g} L={chain.chain_l:g} nf={chain.chain_fingers}"
    return "\n".join([
        f".subckt {name} A B VBC VDD VSS",
        f"XPA A GA S A {pfet} {size}",
        f"VPA GA G {offsets['PA']}",
        f"XPB B GB S B {pfet} {size}",
        f"VPB GB G {offsets['PB']}",
        f"XMCS G GS VSS VSS {nfet} W={single.sink_w:g} L={single.sink_l:g} nf=1",
        f"VMCS VBC GS {offsets['MCS']}",
        f"XMBI VDD GB2 G G {nfet} W={single.bias_w:g} L={single.bias_l:g} nf=1",
        f"VMBI S GB2 {offsets['MBI']}",
        f".ends {name}",
    ])


def test_expression_matches_ngspice_sensitivity(tmp_path, design_chain, design_bias):
    """Each device's threshold moved alone, with the cell held at the chain's current, in one deck."""
    parts = mismatch.cell_parts({device: 1.0 for device in design_bias.slopes}, design_bias)
    bench = mismatch.bench_params()
    current = bench["drop"] / bench["target"]
    cells, body, control = [], [".options reltol=1e-6 abstol=1e-16 vntol=1e-9", "VDD vdd 0 3.3",
                                f"VCL b 0 {bench['vclamp']}", f"VBC vbc 0 {design_bias.vbc}"], ["op"]
    for device in design_bias.slopes:
        for sign, tag in ((1, "up"), (-1, "down")):
            name = f"{device.lower()}_{tag}"
            offsets = {other: (sign * OFFSET if other == device else 0) for other in design_bias.slopes}
            cells.append(probe_cell(design_chain, f"probe_{name}", offsets))
            body += [f"I{name} 0 a_{name} {current}", f"X{name} a_{name} b vbc vdd 0 probe_{name}"]
            control += [f"let across_{name} = v(a_{name}) - v(b)", f"print across_{name}"]
    out = simulate(tmp_path, "threshold steps", "\n".join(cells), body, control)
    for device in design_bias.slopes:
        up, down = (printed(out, f"across_{device.lower()}_{tag}") for tag in ("up", "down"))
        sensitivity = abs(math.log(up / down)) / (2 * OFFSET)
        assert sensitivity == pytest.approx(parts[device], rel=SENSITIVITY_TOLERANCE), device


def test_bench_params_are_read(tmp_path):
    found = mismatch.bench_params()
    assert found["drop"] == 0.125 and found["target"] == 125e6 and found["vclamp"] == 1.65
    garbled = tmp_path / "bench.sp"
    garbled.write_text("title\n.param vclamp = 1.65\n.param drop = 0.125\n.param target = 125 Meg\n")
    with pytest.raises(MismatchError, match="target, step"):
        mismatch.bench_params(garbled)
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.bench_params(tmp_path / "none.sp")


# ---- draw -------------------------------------------------------------------------
NOMINAL = {"bad_points": 0.0, "vbc": 0.8, "rep_slope": 20.0, "gain_out_err_pct": 0.0, "gain_in_err_pct": 0.0, "div_ratio": 8.0,
           "r_chain": 8e7, "r_ratio": 1.0, **{f"r_cell{k}": 1e7 for k in range(1, 9)}}


def run_folder(root, name, values, seed, extra=""):
    folder = root / name
    folder.mkdir()
    lines = [f"{key} = {value!r}" if isinstance(value, float) else f"{key} = {value}" for key, value in values.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed}\n.end\n")
    return folder


def sample(vbc, chain, cells, gain_pct=0.0, divider=8.0):
    return {**NOMINAL, "vbc": vbc, "r_chain": 8e7 * math.exp(chain), "gain_out_err_pct": gain_pct,
            "gain_in_err_pct": -gain_pct, "div_ratio": divider,
            **{f"r_cell{k}": 1e7 * math.exp(value) for k, value in enumerate(cells, 1)}}


def test_draw_hand_calculation(tmp_path):
    nominal = run_folder(tmp_path, "typical", NOMINAL, 1)
    first = run_folder(tmp_path, "s1", sample(0.801, 0.01, [0.1, -0.1] + [0] * 6, 2.0, 8.08), 1)
    second = run_folder(tmp_path, "s2", sample(0.799, 0.01, [0.05] * 8, -2.0, 7.92), 2)
    found = mismatch.draw(nominal, [first, second], 8)

    # a common shift of every cell in a sample drops out
    assert found.cell == pytest.approx(math.sqrt(0.02 / (2 * 7)))
    assert found.replica == pytest.approx(math.sqrt(2) * 0.02)
    assert found.chain == pytest.approx(math.sqrt(2) * 0.02)
    assert found.gain_out == pytest.approx(abs(math.log(1.02) - math.log(0.98)) / math.sqrt(2))
    assert found.gain_in == pytest.approx(found.gain_out)
    assert found.divider == pytest.approx(abs(math.log(8.08 / 7.92)) / math.sqrt(2))
    assert found.samples == 2 and found.seeds == (1, 2)


def test_draw_refuses_bad_runs(tmp_path):
    nominal = run_folder(tmp_path, "typical", NOMINAL, 1)
    good = run_folder(tmp_path, "good", sample(0.8, 0, [0.01] * 8), 1)
    failed = run_folder(tmp_path, "failed", sample(0.8, 0, [0.01] * 8), 2, "Error: 1e175, 2 out of range for ^\n")
    short = {key: value for key, value in sample(0.8, 0, [0.01] * 8).items() if key != "r_cell5"}
    missing = run_folder(tmp_path, "missing", short, 3)
    garbled = run_folder(tmp_path, "garbled", {**sample(0.8, 0, [0.01] * 8), "r_cell2": "nan"}, 4)
    twice = run_folder(tmp_path, "twice", sample(0.8, 0, [0.01] * 8), 1)
    negative = run_folder(tmp_path, "negative", {**sample(0.8, 0, [0.01] * 8), "r_cell3": -1e7}, 5)
    strayed = run_folder(tmp_path, "strayed", {**sample(0.8, 0, [0.01] * 8), "bad_points": 1.0}, 6)
    with pytest.raises(MismatchError, match="error"):
        mismatch.draw(nominal, [good, failed], 8)
    with pytest.raises(MismatchError, match="0 values of r_cell5"):
        mismatch.draw(nominal, [good, missing], 8)
    with pytest.raises(MismatchError, match="0 values of r_cell2"):
        mismatch.draw(nominal, [good, garbled], 8)
    with pytest.raises(MismatchError, match="seed"):
        mismatch.draw(nominal, [good, twice], 8)
    with pytest.raises(MismatchError, match="not positive"):
        mismatch.draw(nominal, [good, negative], 8)
    with pytest.raises(MismatchError, match="false solution"):
        mismatch.draw(nominal, [good, strayed], 8)
    with pytest.raises(MismatchError, match="two samples"):
        mismatch.draw(nominal, [good], 8)
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.draw(tmp_path / "none", [good, good], 8)


def test_sample_runs_skip_void_runs_in_seed_order(tmp_path):
    for seed in (1, 2, 3, 10, 11):
        extra = "Error: measure fb_out failed\n" if seed == 2 else ""
        run_folder(tmp_path, f"typical_sample_{seed}", sample(0.8, 0, [0.01 * seed] * 8), seed, extra)
    taken, void = mismatch.sample_runs(tmp_path, 3, 8)
    assert [path.name for path in taken] == ["typical_sample_1", "typical_sample_3", "typical_sample_10"]
    assert [name for name, _ in void] == ["typical_sample_2"]
    with pytest.raises(MismatchError, match="4 valid sample runs, not 5"):
        mismatch.sample_runs(tmp_path, 5, 8)


def test_agreement_bounds():
    from scipy.stats import chi2

    low = math.sqrt(chi2.ppf(0.001, 29) / 29)
    high = math.sqrt(chi2.ppf(0.999, 29) / 29)
    assert mismatch.agrees(1.0, 1.0, 29)
    assert mismatch.agrees(1.0, low * 1.001, 29) and not mismatch.agrees(1.0, low * 0.999, 29)
    assert mismatch.agrees(1.0, high * 0.999, 29) and not mismatch.agrees(1.0, high * 1.001, 29)
    assert not mismatch.agrees(1.0, 2.0, 29) and not mismatch.agrees(2.0, 1.0, 29)
    assert not mismatch.agrees(1.0, 0.8, 210) and not mismatch.agrees(0.8, 1.0, 210)


# ---- void samples against the draw ----------------------------------------------
OVERFLOW = "Error: 1e175, 2 out of range for ^\n"
PARAMS = ".param vclamp = 1.65\n.param drop   = 0.125\n.param target = 125e6\n.param step   = 1e-9\n"


def void_folder(root, seed, text):
    folder = root / f"typical_sample_{seed}"
    folder.mkdir()
    (folder / "run.log").write_text(text)
    (folder / "run.sp").write_text(f"* run\n{PARAMS}.option seed={seed}\n.end\n")
    return folder


def searches(vbc, gain_out_pct=None, gain_in_pct=None):
    """The lines of the servo search and the FB searches up to the first missing one, at 1 nA and 1 GV/A."""
    lines = ["Note: Starting dynamic gmin stepping", f"vbc                 =  {vbc:.6e}"]
    if gain_out_pct is not None:
        lines += [f"fb_zero             =  {1.65:.6e}", f"fb_out              =  {1.65 + 1 + gain_out_pct / 100:.9e}"]
    if gain_in_pct is not None:
        lines.append(f"fb_in               =  {1.65 - 1 - gain_in_pct / 100:.9e}")
    return "\n".join(lines) + "\n"


def void_draw(root, voids):
    """Valid runs at seeds 1, 3 and 5 around void runs given as {seed: log text}."""
    for seed, vbc, gain in ((1, 0.801, 2.0), (3, 0.795, -3.0), (5, 0.799, 1.0)):
        run_folder(root, f"typical_sample_{seed}", sample(vbc, 0, [0.01 * seed] * 8, gain), seed)
    for seed, text in voids.items():
        void_folder(root, seed, text)
    taken, void = mismatch.sample_runs(root, 3, 8)
    assert [path.name for path in taken] == ["typical_sample_1", "typical_sample_3", "typical_sample_5"]
    return mismatch.void_report(root, taken, void, 8)


def judged(lines, seed):
    start = lines.index(next(line for line in lines if line.startswith(f"  void typical_sample_{seed}:")))
    return lines[start + 1:start + 4]


@pytest.mark.parametrize("high, low", [(2, 4), (4, 2)], ids=["high_first", "low_first"])
def test_void_beyond_largest_and_least(tmp_path, high, low):
    lines = void_draw(tmp_path, {high: searches(0.803, 4.0) + OVERFLOW, low: searches(0.790, -5.0, 6.0) + OVERFLOW})
    assert judged(lines, high) == [
        "    replica VBC 0.80300 V: beyond the largest of the draw, 0.80100 V",
        "    gain out of IN +4.00 %: beyond the largest of the draw, +2.00 %",
        "    gain into IN: cannot be judged, the run printed no figure for it before it stopped"]
    assert judged(lines, low) == [
        "    replica VBC 0.79000 V: beyond the least of the draw, 0.79500 V",
        "    gain out of IN -5.00 %: beyond the least of the draw, -3.00 %",
        "    gain into IN +6.00 %: beyond the largest of the draw, +3.00 %"]
    assert lines[-1] == "  2 void runs: 2 with a figure beyond the draw's extremes, 1 with a figure that cannot be judged"


def test_void_inside_the_draw(tmp_path):
    lines = void_draw(tmp_path, {4: searches(0.797, 1.5, -1.5) + OVERFLOW})
    assert judged(lines, 4) == [
        "    replica VBC 0.79700 V: inside the draw, 0.79500 V to 0.80100 V",
        "    gain out of IN +1.50 %: inside the draw, -3.00 % to +2.00 %",
        "    gain into IN -1.50 %: inside the draw, -2.00 % to +3.00 %"]
    assert lines[-1] == "  1 void runs: 0 with a figure beyond the draw's extremes, 0 with a figure that cannot be judged"


def test_void_with_no_figure(tmp_path):
    lines = void_draw(tmp_path, {2: "Note: Starting dynamic gmin stepping\n" + OVERFLOW})
    assert lines[0].startswith("  void typical_sample_2: ") and "error" in lines[0]
    assert all("cannot be judged" in line for line in judged(lines, 2))
    assert lines[-1] == "  1 void runs: 0 with a figure beyond the draw's extremes, 1 with a figure that cannot be judged"


def test_void_figures_after_the_error_are_left_out(tmp_path):
    text = searches(0.797) + OVERFLOW + searches(0.797, 9.0, 9.0).split("\n", 2)[2]
    lines = void_draw(tmp_path, {2: text})
    assert judged(lines, 2)[0].startswith("    replica VBC 0.79700 V: inside the draw")
    assert all("cannot be judged" in line for line in judged(lines, 2)[1:])


@pytest.mark.parametrize("text, message", [
    (searches(0.797).replace("7.970000e-01", "7.97e-01x") + OVERFLOW, "vbc does not read as a number"),
    (searches(0.797, 1.0) + "fb_out = 2.7\n" + OVERFLOW, "fb_out is printed 2 times"),
], ids=["garbled", "twice"])
def test_garbled_void_log_fails(tmp_path, text, message):
    with pytest.raises(MismatchError, match=message):
        void_draw(tmp_path, {2: text})


def test_void_run_without_its_deck_fails(tmp_path):
    folder = void_folder(tmp_path, 2, searches(0.797, 1.0) + OVERFLOW)
    (folder / "run.sp").unlink()
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.void_figures(folder)


def test_no_void_runs(tmp_path):
    assert void_draw(tmp_path, {}) == ["  no void runs before the last sample taken"]
