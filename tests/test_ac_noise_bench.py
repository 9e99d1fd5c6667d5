# ---------------------------------------------------------------------------
# tests/test_ac_noise_bench.py: ac and noise benches, and the noise hand sum
# ---------------------------------------------------------------------------
import math
import shutil
import tomllib
from pathlib import Path

import numpy
import pytest

import bench_deck
from cluster_clamp.sizing import ekv, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["clamp_pixel", "gain_bias"]
BOLTZMANN = 1.380649e-23

# Electrode model of the benches and the 200 MV/A path as designed
RS, CEL, REL = 100e6, 5e-12, 1500e9
RF, CF = 200e6, 55e-15
CF_1G = 40e-15


# ===========================================================================
# Stand-ins for the pixel and the gain bias
# ===========================================================================
# They keep the nodes that the benches probe, so that a deck's own arithmetic
# can be held to a transfer or a noise known in closed form.
GAIN_BIAS = """
.subckt gain_bias VCLAMP IREF_PR IDV VBC VBN GSEL1 VDD VSS
RBN  VBN     VSS 100k
RREF IREF_PR VSS 1meg
RDV  IDV     VSS 1meg
RBC  VBC     VSS 1meg
.ends gain_bias
"""

NETWORK = """
.subckt stand_in_network TOP
BTAP tap 0 V = V(TOP) > {stray_above} ? 5 : V(TOP)
RTAP tap 0 1meg
.ends stand_in_network
"""

PORTS = "IN VCLAMP FB DRV OUT COL ROW ROWB VBN VBC GSEL1 GSEL0 VDD VSS"


def section(f0, q, capacitance=1e-9):
    """L and R of a series RLC of resonance f0 and quality q."""
    inductance = 1 / ((2 * math.pi * f0) ** 2 * capacitance)
    return inductance, math.sqrt(inductance / capacitance) / q, capacitance


def shaped_pixel(low, band, weight, stray_above=10.0):
    """IN held at VCLAMP, and OUT at VCLAMP plus 200 MV/A times a low-pass plus weight times a band-pass.

    low and band are (f0, q). The divider tap leaves the rails once VCLAMP passes stray_above.
    """
    l1, r1, c1 = section(*low)
    l2, r2, c2 = section(*band)
    return NETWORK.replace("{stray_above}", f"{stray_above:g}") + f"""
.subckt clamp_pixel {PORTS}
VSENSE IN VCLAMP 0
HZ     A  0 VSENSE 200e6
RLOW   A  L1 {r1:.6g}
LLOW   L1 LP {l1:.6g}
CLOW   LP 0  {c1:.6g}
LBAND  A  B1 {l2:.6g}
CBAND  B1 BP {c2:.6g}
RBAND  BP 0  {r2:.6g}
ELOW   OUT MID LP 0 1
EBAND  MID VCLAMP BP 0 {weight:g}
RDRV   DRV OUT 1k
RCOL   COL OUT 1k
XNET   VCLAMP stand_in_network
.ends clamp_pixel
"""


def noisy_pixel(element):
    """IN held at VCLAMP, and OUT at VCLAMP plus 200 MV/A times the current plus 1e6 times v(P).

    element sits alone from P to ground, so that its noise outweighs all else at OUT.
    """
    return NETWORK.replace("{stray_above}", "10") + f"""
.subckt clamp_pixel {PORTS}
VSENSE IN VCLAMP 0
HZ     A   0 VSENSE 200e6
ESIG   OUT MID A 0 1
EAMP   MID VCLAMP P 0 1e6
{element}
RDRV   DRV OUT 1k
RCOL   COL OUT 1k
XNET   VCLAMP stand_in_network
.ends clamp_pixel
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """Runs a bench deck, unchanged, on a stand-in pixel and gain bias."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    cells = root / "build" / "sky130" / "spice"
    cells.mkdir(parents=True)
    (cells / "gain_bias.spice").write_text(GAIN_BIAS)
    monkeypatch.setattr(bench_deck, "ROOT", root)
    monkeypatch.setattr(bench_deck, "SPICE", cells)

    def run(bench, pixel, params):
        shutil.copy(ROOT / "benches" / f"{bench}.sp", root / "benches")
        (cells / "clamp_pixel.spice").write_text(pixel)
        return bench_deck.run(tmp_path / "run", bench, CELLS, params=params)

    return run


def failure(call):
    """The standard output that a failed bench run left, for its error line."""
    with pytest.raises(AssertionError) as raised:
        call()
    return str(raised.value)


# ===========================================================================
# ac bench arithmetic
# ===========================================================================
GRID = 10 ** (numpy.arange(321) / 40)           # ac dec 40 1 100meg


def response(low, band, weight, frequencies=GRID):
    """|Z| over |Z(1 Hz)| of the shaped stand-in."""
    def second_order(f0, q):
        x = frequencies / f0
        return 1 / (1 - x * x + 1j * x / q)

    x = frequencies / band[0]
    passband = (1j * x / band[1]) * second_order(*band)
    total = numpy.abs(second_order(*low) + weight * passband)
    return total / total[0]


def crossing(ratio, index, frequencies=GRID):
    """The -3 dB point between index - 1 and index, in dB against log f as the bench does."""
    edge = 20 * math.log10(1 / math.sqrt(2))
    low, high = 20 * numpy.log10(ratio[index - 1]), 20 * numpy.log10(ratio[index])
    share = (edge - low) / (high - low)
    lower, upper = numpy.log10(frequencies[index - 1]), numpy.log10(frequencies[index])
    return 10 ** (lower + share * (upper - lower))


AC_CASE = {"case_vclamp": 1.65, "case_gain": 200e6}


# Two resonances, the second higher in one case and lower in the other. |Z| falls
# through -3 dB above the first and rises through it again at the second.
@pytest.mark.parametrize("low,band,weight", [((10e3, 1.0), (100e3, 4.0), 2.0),
                                             ((10e3, 3.0), (100e3, 4.0), 1.5)],
                         ids=["higher_second", "higher_first"])
def test_bandwidth_takes_the_first_fall_and_peaking_the_highest(stand_in, low, band, weight):
    ratio = response(low, band, weight)
    below = ratio < 1 / math.sqrt(2)
    falls = numpy.flatnonzero(below[1:] & ~below[:-1]) + 1
    maxima = [k for k in range(1, len(ratio) - 1) if ratio[k - 1] < ratio[k] > ratio[k + 1]]
    assert len(falls) == 2 and len(maxima) == 2
    first_fall, last_fall = crossing(ratio, falls[0]), crossing(ratio, falls[-1])
    assert last_fall > 3 * first_fall
    assert abs(ratio[maxima[0]] / ratio[maxima[1]] - 1) > 0.2

    text = stand_in("ac", shaped_pixel(low, band, weight), AC_CASE)
    assert spice.printed(text, "zt_200m_v1p65_mohm") == pytest.approx(200, rel=1e-4)
    assert spice.printed(text, "bw_200m_v1p65_khz") == pytest.approx(first_fall / 1e3, rel=2e-3)
    assert spice.printed(text, "bw_200m_khz") == spice.printed(text, "bw_200m_v1p65_khz")
    assert spice.printed(text, "peak_200m_v1p65") == pytest.approx(ratio.max(), rel=2e-3)


@pytest.mark.parametrize("top,says", [(10e3, "stays within 3 dB"), (100e3, "still rises")])
def test_figure_outside_the_sweep_fails(stand_in, top, says):
    pixel = shaped_pixel((10e3, 1.0), (100e3, 4.0), 2.0)
    text = failure(lambda: stand_in("ac", pixel, {**AC_CASE, "sweep_top": top}))
    assert f"error: |Z| at 200m and VCLAMP 1.65 V {says}" in text
    assert "bw_200m_khz =" not in text


def test_stray_op_is_tried_at_the_neighbour(stand_in):
    pixel = shaped_pixel((10e3, 1.0), (100e3, 4.0), 2.0, stray_above=2.28)
    text = stand_in("ac", pixel, {"case_vclamp": 2.3, "case_gain": 200e6})
    assert "the op at VCLAMP 2.3 V and 200m strays" in text and "TAP 5 V" in text
    assert "200m at VCLAMP 2.3 V is measured at VCLAMP 2.25 V" in text
    assert spice.printed(text, "bw_200m_v2p3_khz") > 10


def test_op_that_strays_at_every_try_fails(stand_in):
    pixel = shaped_pixel((10e3, 1.0), (100e3, 4.0), 2.0, stray_above=0.5)
    for bench, name in (("ac", "bw_200m_khz"), ("noise", "vn_200m_mv")):
        text = failure(lambda: stand_in(bench, pixel, {"case_vclamp": 1.65, "case_gain": 200e6}))
        assert "error: every op at VCLAMP 1.65 V" in text
        assert f"{name} =" not in text


# ===========================================================================
# noise bench arithmetic
# ===========================================================================
def test_resistor_noise_integrates_to_four_kt_r(stand_in):
    text = stand_in("noise", noisy_pixel("RP P 0 10k"), {"case_vclamp": 1.65})
    expected = 1e6 * math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 * (10e3 - 1))
    assert spice.printed(text, "vn_200m_mv") == pytest.approx(1e3 * expected, rel=2e-3)
    assert spice.printed(text, "vn_200m_v1p65_mv") == spice.printed(text, "vn_200m_mv")


def test_fully_on_nfet_noise_fails(stand_in):
    # A fully-on nfet_g5v0d10v5 at Vds = 0, as the decode of the gain switch holds them.
    nfet = "XMP P VDD 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1"
    text = failure(lambda: stand_in("noise", noisy_pixel(nfet), {"case_vclamp": 1.65}))
    assert "error: the output noise density at VCLAMP 1.65 V" in text
    assert "not a number" in text
    assert "vn_200m_mv =" not in text


# ===========================================================================
# Benches on the pixel
# ===========================================================================
def test_ac_bench_on_the_pixel(tmp_path):
    text = bench_deck.run(tmp_path, "ac", CELLS, params=AC_CASE)
    assert spice.printed(text, "zt_200m_v1p65_mohm") == pytest.approx(200, rel=0.1)
    assert spice.printed(text, "bw_200m_khz") == spice.printed(text, "bw_200m_v1p65_khz")
    assert spice.printed(text, "peak_200m_v1p65") >= 1
    assert "zt_2m_v1p65_mohm" not in text and "v1p0" not in text


def test_pixel_bandwidth_outside_the_sweep_fails(tmp_path):
    params = {"case_vclamp": 1.65, "case_gain": 1e9, "sweep_top": 1e3}
    text = failure(lambda: bench_deck.run(tmp_path, "ac", CELLS, params=params))
    assert "error: |Z| at 1g and VCLAMP 1.65 V stays within 3 dB of its 1 Hz value up to 1000 Hz" in text


# ===========================================================================
# Noise hand sum at 200 MV/A, typical corner
# ===========================================================================
def opamp_noise(folder):
    """Frequency and input-referred density of the op-amp alone, as a follower on VCLAMP 1.65 V."""
    cells = bench_deck.schematics()
    body = [".param vdd=3.3", f".include {cells / 'clamp_pixel.spice'}", f".include {cells / 'gain_bias.spice'}",
            "VDD   vdd    0 {vdd}", "VIN   vclamp 0 1.65 ac 1", "VG1   gsel1  0 0",
            "IBIAS vdd    vbn 1u", "IREF  vdd    iref 4n", "IDV   vdd    idv 1u",
            "XGB   vclamp iref idv vbc vbn gsel1 vdd 0 gain_bias",
            "XOA   drv vclamp drv out vbn vdd 0 opamp", "CL    out    0 5p"]
    control = ["op", "print v(out)", "noise v(out) vin dec 20 1 10k", "setplot previous",
               "wrdata opamp_noise.txt inoise_spectrum"]
    text = spice.run("sky130", folder, "op-amp alone, input-referred noise", "tt", 27, body, control)
    assert spice.printed(text, "v(out)") == pytest.approx(1.65, abs=0.01)
    rows = numpy.loadtxt(Path(folder, "opamp_noise.txt"))
    assert numpy.all(numpy.isfinite(rows[:, 1])) and numpy.all(rows[:, 1] > 0)
    return rows[:, 0], rows[:, 1]


def input_capacitance():
    """IN to ground at 200 MV/A: M1A's gate from the EKV fit and the idle 1 GV/A Cf, whose divider grounds it."""
    sized = tomllib.loads((ROOT / "designs" / "clamp.toml").read_text())["sized"]["sky130"]
    width, length = sized["m1"]
    nfet = ekv.load(ekv.fit_path("sky130"), "sky130").device("nfet", "tt", 27)
    return nfet.cgs(3e-6, width, length) + nfet.cgd(width) + CF_1G


def hand_sum(frequencies, opamp_density, temp=27.0):
    """Rs, Rf and op-amp terms (V rms, 1 Hz to 10 kHz) of the 200 MV/A clamp, each with its band shape."""
    four_kt = 4 * BOLTZMANN * (temp + 273.15)
    s = 2j * math.pi * frequencies
    feedback = RF / (1 + s * RF * CF)
    electrode = 1 / (RS + REL / (1 + s * REL * CEL))
    spectra = {
        # Rs drives its noise through the electrode into the virtual ground.
        "rs": four_kt * RS * numpy.abs(feedback * electrode) ** 2,
        "rf": four_kt / RF * numpy.abs(feedback) ** 2,
        "opamp": (opamp_density * numpy.abs(1 + feedback * (electrode + s * input_capacitance()))) ** 2,
    }
    return {name: math.sqrt(numpy.trapezoid(spectrum, frequencies)) for name, spectrum in spectra.items()}


def test_noise_matches_the_hand_sum(tmp_path):
    frequencies, density = opamp_noise(tmp_path / "opamp")
    terms = hand_sum(frequencies, density)
    assert frequencies[0] == pytest.approx(1) and frequencies[-1] == pytest.approx(1e4)
    hand = math.sqrt(sum(value ** 2 for value in terms.values()))
    text = bench_deck.run(tmp_path / "bench", "noise", CELLS, params={"case_vclamp": 1.65})
    bench = spice.printed(text, "vn_200m_mv") * 1e-3
    series = spice.printed(text, "vn_rs_200m_v1p65_mv") * 1e-3
    found = ", ".join(f"{name} {1e3 * value:.4f} mV" for name, value in terms.items())
    # 15 %: the kit gives the chain's devices about 0.7 of 4kT/R (5 % of the sum), the built
    # chain reads 207 MOhm with a 13.7 kHz pole against 200 MOhm and 14.5 kHz (3 %), and the
    # bias circuits are left out (1 %). A factor of two, or a lost Rs or Rf term, is 19 % or more.
    assert bench == pytest.approx(hand, rel=0.15), f"bench {1e3 * bench:.4f} mV, hand {1e3 * hand:.4f} mV ({found})"
    # 10 %: the Rs term differs only by the built Rf and pole.
    assert series == pytest.approx(terms["rs"], rel=0.10), f"bench Rs {1e3 * series:.4f} mV ({found})"
