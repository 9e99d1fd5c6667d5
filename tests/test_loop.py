# ---------------------------------------------------------------------------
# tests/test_loop.py: loop gain, phase margin and the ngspice second opinion
# ---------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy
import pytest

from cluster_clamp.sizing import ekv, loop, opamp

ROOT = Path(__file__).resolve().parent.parent


def amplifier(gm=1e-3, ro=1e6, r1=9e3, r2=1e3, cin=1e-12, co=1e-12):
    """A transconductor on IN driving DRV, fed back to IN by a divider through the probe."""
    circuit = loop.Circuit()
    circuit.g("amp", "DRV", "0", "IN", "0", gm)
    circuit.r("ro", "DRV", "0", ro)
    circuit.c("co", "DRV", "0", co)
    circuit.r("r1", "FB", "IN", r1)
    circuit.r("r2", "IN", "0", r2)
    circuit.c("cin", "IN", "0", cin)
    return circuit


def return_ratio(frequency, gm=1e-3, ro=1e6, r1=9e3, r2=1e3, cin=1e-12, co=1e-12):
    """The loop gain of the same circuit by hand: gm times the impedance at DRV times the divider."""
    s = 2j * math.pi * frequency
    below = 1 / (1 / r2 + s * cin)
    at_drv = 1 / (1 / ro + s * co + 1 / (r1 + below))
    return gm * at_drv * below / (r1 + below)


# ---- loop gain against hand calculation -----------------------------------------
def test_double_injection_equals_the_return_ratio():
    frequencies = numpy.array([1.0, 1e5, 1e7, 1e8, 1e9])
    found = amplifier().loop_gain(frequencies)
    assert numpy.allclose(found, return_ratio(frequencies), rtol=1e-9)


def test_loop_gain_is_positive_at_dc_for_negative_feedback():
    assert amplifier().loop_gain([1.0])[0].real > 0
    positive = amplifier(gm=-1e-3).loop_gain([1.0])[0].real
    assert positive < 0


def test_phase_margin_of_two_poles_by_hand():
    # T = A / ((1 + s/p1)(1 + s/p2)): the crossover and margin follow from |T| = 1.
    frequencies = numpy.logspace(0, 9, 2001)
    a, p1, p2 = 1e4, 1e2, 1e6
    gain = a / ((1 + 1j * frequencies / p1) * (1 + 1j * frequencies / p2))
    margin, crossover = loop.phase_margin(frequencies, gain)
    exact = math.sqrt((math.sqrt((p1 ** 2 + p2 ** 2) ** 2 + 4 * (a ** 2 - 1) * p1 ** 2 * p2 ** 2) - p1 ** 2 - p2 ** 2) / 2)
    assert crossover == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact / p1) + math.atan(exact / p2)), abs=0.1)


def three_crossings(phase_slope):
    """|T| falls through unity near 1.9 kHz, rises at 100 kHz and falls near 5.4 MHz, with the phase linear in log f."""
    frequencies = numpy.logspace(0, 9, 901)
    decades = numpy.log10(frequencies)
    level = numpy.interp(decades, [0, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 9], [1, 1, -0.3, -0.3, 0.3, 0.3, -1, -1])
    phase = -90 + phase_slope * (decades - 3)
    return frequencies, 10 ** level * numpy.exp(1j * numpy.radians(phase))


FIRST, LAST = 2.5 + 1 / 1.3, 6.5 + 0.3 / 1.3


@pytest.mark.parametrize("slope,decade", [(-10, LAST), (10, FIRST)])
def test_least_margin_is_taken_over_every_crossing(slope, decade):
    # Falling phase leaves the least margin at the last falling crossing, rising phase at the first.
    frequencies, gain = three_crossings(slope)
    margin, crossing = loop.phase_margin(frequencies, gain)
    assert margin == pytest.approx(90 + slope * (decade - 3), abs=0.1)
    assert math.log10(crossing) == pytest.approx(decade, abs=0.01)


def test_loop_that_never_crosses_unity_fails():
    frequencies = numpy.logspace(0, 9, 100)
    with pytest.raises(loop.LoopError, match="never crosses unity"):
        loop.phase_margin(frequencies, 0.5 / (1 + 1j * frequencies / 1e3))
    with pytest.raises(loop.LoopError, match="still"):
        loop.phase_margin(frequencies, numpy.full(100, 10.0))
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.phase_margin(frequencies, numpy.full(100, numpy.nan))


def test_floating_node_fails():
    circuit = amplifier()
    circuit.r("stray", "A", "B", 1e3)
    with pytest.raises(loop.LoopError, match="singular"):
        circuit.loop_gain([1.0])


def test_bad_elements_fail():
    circuit = loop.Circuit()
    with pytest.raises(loop.LoopError, match="positive value"):
        circuit.r("r", "A", "0", 0.0)
    with pytest.raises(loop.LoopError, match="zero or more"):
        circuit.c("c", "A", "0", -1e-12)
    circuit.r("r", "A", "0", 1.0)
    with pytest.raises(loop.LoopError, match="no node FB"):
        circuit.loop_gain([1.0])


# ---- the pixel model against ngspice ac on the same circuit ---------------------
TIAN = """
ac dec 100 1 10g
let vdrv = v(drv)
let vfb = v(fb)
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 100 1 10g
let probe = i(vprobe)
let tv = -ac1.vdrv / ac1.vfb
let ti = probe / (1 - probe)
let t = (tv * ti - 1) / (tv + ti + 2)
wrdata loop.txt real(t) imag(t)
"""


def ngspice_loop_gain(circuit, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = ["* linearized pixel, Tian probe between DRV and FB", *circuit.spice(),
            ".control", "set num_threads=1", TIAN.strip(), ".endc", ".end"]
    (folder / "loop.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "rror" not in result.stdout, result.stdout[-2000:] + result.stderr[-2000:]
    rows = numpy.loadtxt(folder / "loop.txt")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 3]


@pytest.mark.parametrize("kit,gain,loaded", [("sky130", "2m", True), ("sg13g2", "200m", False)])
def test_pixel_margin_agrees_with_ngspice(kit, gain, loaded, tmp_path):
    inputs = opamp.inputs(kit=kit)
    fit = ekv.load(ekv.fit_path(kit), kit)
    sizes = opamp.size(kit, fit, inputs, cps=3e-12)
    corner = opamp.Corner("ss", 85.0)
    circuit = opamp.pixel_circuit(sizes, inputs, fit, corner, gain, loaded)
    frequencies, spiced = ngspice_loop_gain(circuit, tmp_path)
    ours = circuit.loop_gain(frequencies)
    assert numpy.allclose(ours, spiced, rtol=1e-3, atol=1e-9)
    model, crossing = loop.phase_margin(frequencies, ours)
    second, crossing_second = loop.phase_margin(frequencies, spiced)
    assert model == pytest.approx(second, abs=0.2)
    assert crossing == pytest.approx(crossing_second, rel=1e-3)
    assert 20 < model < 120


def test_quarter_cps_lowers_the_margin_at_2m():
    kit = "sky130"
    inputs = opamp.inputs(kit=kit)
    fit = ekv.load(ekv.fit_path(kit), kit)
    sizes = opamp.size(kit, fit, inputs, cps=3e-12)
    corner = opamp.Corner("tt", 27.0)
    full, _ = opamp.margin(sizes, inputs, fit, corner, "2m", True)
    quarter, _ = opamp.margin(sizes, inputs, fit, corner, "2m", True, cps=0.75e-12)
    assert quarter < full - 15
