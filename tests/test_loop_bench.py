# ---------------------------------------------------------------------------
# tests/test_loop_bench.py: loop bench against the sizing model, and its arithmetic
# ---------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

import bench_deck
from cluster_clamp.sizing import ekv, loop, opamp, spice

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)

# One case of the bench, the one the sizing model also covers: its loop model has
# no VCLAMP, and 2 MV/A with 5 pF has the least margin of the model at typical.
CASE = {"only_gain": "2m", "only_vclamp": 1.65, "only_load": 1}

# At typical the bench reads 58.5 deg at 1823 kHz and the model 61.3 deg at
# 1829 kHz. The phantom zero of Rps flattens the phase near the crossover, so
# a factor of 2 in the loop gain moves the model's margin by under 3 deg but
# its crossover to 0.61 and 1.64 times. The crossover is held within 25 %,
# which catches either factor; the margin within 6 deg, against the 15 deg and
# more that Cps at a quarter takes off.
CROSSOVER_RATIO = 1.25
MARGIN_DEGREES = 6.0


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


# ---- second opinion: the sizing model ------------------------------------------
@pytest.fixture(scope="module")
def model():
    kit = "sky130"
    inputs = opamp.inputs(kit=kit)
    fit = ekv.load(ekv.fit_path(kit), kit)
    sizes = opamp.size(kit, fit, inputs)
    circuit = opamp.pixel_circuit(sizes, inputs, fit, opamp.Corner("tt", 27.0), "2m", True)
    return circuit.loop_gain(loop.FREQUENCIES)


def test_tolerance_catches_a_factor_of_two(model):
    _, crossover = loop.phase_margin(loop.FREQUENCIES, model)
    for factor in (0.5, 2.0):
        _, moved = loop.phase_margin(loop.FREQUENCIES, factor * model)
        assert not 1 / CROSSOVER_RATIO < moved / crossover < CROSSOVER_RATIO, factor


def test_bench_margin_agrees_with_the_sizing_model(model, tmp_path):
    found = figures(bench_deck.run(tmp_path, "loop", ["clamp_pixel", "gain_bias"], params=CASE))
    margin, crossover = loop.phase_margin(loop.FREQUENCIES, model)
    bench_margin = found["pm_2m_v1p65_5pf_deg"]
    bench_crossover = found["fc_2m_v1p65_5pf_khz"] * 1e3
    assert found["pm_2m_deg"] == bench_margin
    assert 1 / CROSSOVER_RATIO < bench_crossover / crossover < CROSSOVER_RATIO, (bench_crossover, crossover)
    assert bench_margin == pytest.approx(margin, abs=MARGIN_DEGREES)


# ---- the bench's own arithmetic, on a linear stand-in for the pixel -------------
# A two-pole amplifier from IN to DRV, its first-stage gain scaled by
# 1 + slope (VCLAMP - 1.65), and a resistor from FB back to IN. OUT is off the
# loop, and the network's TAP sits at VCLAMP unless tap is given. DRV is not
# driven stiffly: with no current in RF the current injection reads 0/0.
FEEDBACK = 1e6
OUTPUT = 1e3
LEAD_SERIES = 9e3
LEAD_SHUNT = 1e3
ELECTRODE = dict(rs=100e6, cel=5e-12, rel=1500e9)


def stand_in(gain, first, second, slope=0.0, tap=None, lead=None):
    """Subcircuits of the stand-in, with poles at first and second (Hz) behind 1 kOhm each.

    lead puts two lead stages of 9 kOhm || C over 1 kOhm before DRV, each with
    its zero at lead (Hz), its pole ten times higher and a tenth of the gain.
    """
    c1 = 1 / (2 * math.pi * 1e3 * first)
    c2 = 1 / (2 * math.pi * 1e3 * second)
    held = f"VTAP TAP 0 {tap}" if tap is not None else "RTAP TAP VCLAMP 1meg"
    last = "D"
    stages = []
    if lead is not None:
        across = 1 / (2 * math.pi * LEAD_SERIES * lead)
        for index in (1, 2):
            stages += [f"EL{index} L{index} VCLAMP {last} VCLAMP 1", f"RLA{index} L{index} M{index} {LEAD_SERIES:g}",
                       f"CLA{index} L{index} M{index} {across:.6g}", f"RLB{index} M{index} VCLAMP {LEAD_SHUNT:g}"]
            last = f"M{index}"
    stages = "\n".join(stages)
    return f"""
.subckt stand_in_network FB IN VCLAMP
RF FB IN {FEEDBACK:g}
{held}
.ends stand_in_network

.subckt clamp_pixel IN VCLAMP FB DRV OUT COL ROW ROWB VBN VBC GSEL1 GSEL0 VDD VSS
B1 A VCLAMP V = {gain:g} * (1 + {slope:g} * (v(VCLAMP) - 1.65)) * (v(VCLAMP) - v(IN))
R1 A B 1k
C1 B VCLAMP {c1:.6g}
E2 C VCLAMP B VCLAMP 1
R2 C D 1k
C2 D VCLAMP {c2:.6g}
{stages}
E3 E VCLAMP {last} VCLAMP 1
RO E DRV {OUTPUT:g}
XNET FB IN VCLAMP stand_in_network
ROUT OUT VCLAMP 1k
RCOL OUT COL 1k
.ends clamp_pixel

.subckt gain_bias VCLAMP IREF_PR IDV VBC VBN GSEL1 VDD VSS
RB VBN VSS 100k
RI IREF_PR VSS 1meg
RD IDV VSS 1meg
RV VBC VSS 1meg
.ends gain_bias
"""


def run_stand_in(folder, cells, params):
    """Return code and standard output of the loop bench on the stand-in, without the kit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spice.simulation("sky130").spiceinit) + "\n")
    deck = (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1]
    body, control = deck.split(".control", 1)
    lines = ["* loop on a linear stand-in", ".param vdd=3.3", cells, body]
    lines += [f".param {name}={value}" for name, value in params.items()]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.control" + control)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout


def expected(gain, first, second, lead=None):
    """Margin and crossover of the stand-in by hand, on the model's grid."""
    s = 2j * math.pi * loop.FREQUENCIES
    electrode = ELECTRODE["rs"] + ELECTRODE["rel"] / (1 + s * ELECTRODE["rel"] * ELECTRODE["cel"])
    found = gain * electrode / (electrode + FEEDBACK + OUTPUT)
    found = found / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
    if lead is not None:
        shunt = LEAD_SHUNT * (1 + s / (2 * math.pi * lead))
        found = found * (shunt / (shunt + LEAD_SERIES)) ** 2
    return loop.phase_margin(loop.FREQUENCIES, found)


def test_margin_and_crossover_of_two_poles(tmp_path):
    code, text = run_stand_in(tmp_path, stand_in(1000, 1e3, 8e5), {"only_gain": "2m", "only_vclamp": 1.65, "only_load": 1})
    assert code == 0, text[-2000:]
    found = figures(text)
    margin, crossover = expected(1000, 1e3, 8e5)
    assert found["pm_2m_v1p65_5pf_deg"] == pytest.approx(margin, abs=0.05)
    assert found["fc_2m_v1p65_5pf_khz"] * 1e3 == pytest.approx(crossover, rel=1e-3)


def test_least_margin_is_taken_over_every_crossing(tmp_path):
    # |T| falls through unity near 110 kHz with 127 deg, rises past it near
    # 870 kHz and falls again near 8.9 MHz with 118 deg.
    code, text = run_stand_in(tmp_path, stand_in(1e4, 1e3, 1e8, lead=3e5), {"only_gain": "1g", "only_vclamp": 2.3, "only_load": 1})
    assert code == 0, text[-2000:]
    assert re.search(r"^  _1g_v2p3_5pf crosses unity 3 times", text, re.MULTILINE), text[-2000:]
    found = figures(text)
    margin, crossover = expected(1e4, 1e3, 1e8, lead=3e5)
    assert crossover > 5e6
    assert found["pm_1g_v2p3_5pf_deg"] == pytest.approx(margin, abs=0.05)
    assert found["fc_1g_v2p3_5pf_khz"] * 1e3 == pytest.approx(crossover, rel=1e-3)


@pytest.mark.parametrize("slope,worst", [(0.5, "v2p3"), (-0.5, "v1p0")])
def test_worst_is_the_least_in_both_orders(slope, worst, tmp_path):
    # More gain leaves less margin: a rising slope puts the least margin last, a falling one first.
    code, text = run_stand_in(tmp_path, stand_in(1000, 1e3, 8e5, slope=slope), {"only_gain": "200m"})
    assert code == 0, text[-2000:]
    found = figures(text)
    cases = {name: value for name, value in found.items() if name.startswith("pm_200m_v")}
    assert len(cases) == 6
    assert len({round(value, 3) for value in cases.values()}) == 3
    least = min(cases, key=cases.get)
    assert worst in least
    assert found["pm_200m_deg"] == cases[least]
    assert max(cases.values()) - cases[least] > 2


def test_loop_that_never_crosses_unity_fails(tmp_path):
    code, text = run_stand_in(tmp_path, stand_in(0.5, 1e3, 8e5), {"only_gain": "1g", "only_vclamp": 1.0, "only_load": 2})
    assert code == 1
    assert re.search(r"^error: \|T\| at _1g_v1p0_unloaded never crosses unity", text, re.MULTILINE), text[-2000:]
    assert not [name for name in figures(text) if name.startswith("pm_")]


def test_loop_still_above_unity_at_the_top_fails(tmp_path):
    code, text = run_stand_in(tmp_path, stand_in(10, 1e10, 1e10), {"only_gain": "2m", "only_vclamp": 1.0, "only_load": 1})
    assert code == 1
    assert re.search(r"^error: \|T\| at _2m_v1p0_5pf is still .* at 1 GHz", text, re.MULTILINE), text[-2000:]


def test_operating_point_beyond_the_rails_fails_after_every_try(tmp_path):
    code, text = run_stand_in(tmp_path, stand_in(1000, 1e3, 8e5, tap=5.0), {"only_gain": "2m", "only_vclamp": 1.0, "only_load": 1})
    assert code == 1
    assert len(re.findall(r"^  try \d at _2m_v1p0_5pf strays", text, re.MULTILINE)) == 4
    assert re.search(r"^error: every operating point at _2m_v1p0_5pf settled on a false solution", text, re.MULTILINE)
    assert not [name for name in figures(text) if name.startswith("pm_")]
