# ---------------------------------------------------------------------------
# tests/test_matching.py: mirror tracking and pair draw read-back
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from cluster_clamp.description import read
from cluster_clamp.kits import sky130
from cluster_clamp.sizing import matching as study

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"
RUN = (ROOT / "tests" / "cases" / "matching_run.txt").read_text()

# Matching terms of the kit's 5 V devices, V um, as the model files give them.
NFET, PFET = 8.2e-3, 12e-3


def run_text(**values):
    """The recorded run with some figures set to other values."""
    text = RUN
    for name, value in values.items():
        text, count = re.subn(rf"^{name}\s*=.*$", f"{name} = {value!r}", text, flags=re.MULTILINE)
        assert count == 1, name
    return text


def write_run(folder, text=None, **values):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_text(**values) if text is None else text)
    return folder


# ---- run folders ----------------------------------------------------------------
def test_recorded_run_reads(tmp_path):
    values = study.run_figures(write_run(tmp_path / "run"))
    assert abs(values["pair_offset_mv"]) < 1e-4
    assert values["err_d5_1u_pct"] == pytest.approx(1.72874, rel=1e-4)


@pytest.mark.parametrize("damage, message", [
    ("missing", "cannot read"),
    ("no figure", "printed 0 values of err_d5_1u_pct"),
    ("twice", "printed 2 values of pair_offset_mv"),
    ("garbled", "printed 0 values of gm_id_load_3u"),
    ("error", "has an error"),
    ("slope", "not positive"),
])
def test_bad_run_is_refused(tmp_path, damage, message):
    folder = tmp_path / "run"
    if damage == "missing":
        folder.mkdir()
    elif damage == "no figure":
        write_run(folder, re.sub(r"^err_d5_1u_pct.*\n", "", RUN, flags=re.MULTILINE))
    elif damage == "twice":
        write_run(folder, RUN + "pair_offset_mv = 1.0\n")
    elif damage == "garbled":
        write_run(folder, re.sub(r"^gm_id_load_3u = .*$", "gm_id_load_3u = 1.11x", RUN, flags=re.MULTILINE))
    elif damage == "error":
        write_run(folder, RUN + "Error: measure pair_offset_v failed\n")
    else:
        write_run(folder, gm_id_bias_10n=-1.0)
    with pytest.raises(study.MatchingError, match=message):
        study.run_figures(folder)


# ---- worst of the corners ----------------------------------------------------------
def test_worst_in_both_orders():
    low, high = {"x": -2.5}, {"x": 2.4}
    assert study.worst({("a", 27.0, 1.65): low, ("b", 27.0, 1.65): high}, "x") == (2.5, -2.5, ("a", 27.0, 1.65))
    assert study.worst({("a", 27.0, 1.65): high, ("b", 27.0, 1.65): low}, "x") == (2.5, -2.5, ("b", 27.0, 1.65))
    assert study.worst({("b", 85.0, 1.65): {"x": 1.0}, ("a", -40.0, 1.65): {"x": -1.0}}, "x")[2] == ("a", -40.0, 1.65)


def corners(tmp_path, **values):
    folder = tmp_path / "corners"
    for corner in ("typical", "slow_hot"):
        for temp in ("-40.0", "27.0", "85.0"):
            write_run(folder / f"{corner}_temp_{temp}")
    write_run(folder / "slow_hot_temp_125.0", **values)
    return folder


@pytest.mark.parametrize("value, missed", [(1.999, False), (2.001, True), (-1.999, False), (-2.001, True)])
def test_ratio_target_edge(tmp_path, value, missed):
    runs = study.corner_runs(corners(tmp_path, err_d5_1u_pct=value))
    text, found = study.corner_report(runs)
    assert found is missed
    assert f"{value:7.3f} % at slow_hot, 125 C" in text
    assert ("misses by 0.001 %" in text) is missed


def test_each_vclamp_is_judged(tmp_path):
    folder = corners(tmp_path)
    write_run(folder / "typical_temp_27.0_vclamp_2.3", err_d5_1u_pct=2.7)
    write_run(folder / "typical_temp_27.0_vclamp_1.0", err_d6_1u_pct=-1.0)
    runs = study.corner_runs(folder)
    assert sorted({where[2] for where in runs}) == [1.0, 1.65, 2.3]
    text, found = study.corner_report(runs)
    assert found
    assert "worst at VCLAMP 2.3 V" in text and "2.700 % at typical, 27 C  misses by 0.700 %" in text
    assert "-1.000 % at typical, 27 C  meets" in text


def test_untargeted_figure_does_not_miss(tmp_path):
    text, found = study.corner_report(study.corner_runs(corners(tmp_path, err_d5_10n_pct=9.0)))
    assert not found and "9.000 % at slow_hot, 125 C" in text


def test_corner_folder_without_runs(tmp_path):
    (tmp_path / "other").mkdir()
    with pytest.raises(study.MatchingError, match="no CORNER_temp_T"):
        study.corner_runs(tmp_path)
    with pytest.raises(study.MatchingError, match="no CORNER_temp_T"):
        study.corner_runs(tmp_path / "absent")


# ---- Pelgrom's law ------------------------------------------------------------------
def test_prediction_by_hand():
    cells, _ = read(DESIGN)
    sizes = study.areas(cells, sky130)
    assert sizes.pair == pytest.approx(120.0)
    assert sizes.mirrors["current_mirror_bias"] == pytest.approx({"MB": 12.0, "M6": 72.0, "M5": 48.0})
    assert sizes.mirrors["current_mirror_load"] == pytest.approx({"M3": 150.0, "M2": 150.0})
    coefficients = {sky130.MODELS["nfet"]: NFET, sky130.MODELS["pfet"]: PFET}
    gm_ids = {"gm_id_bias_1u": 13.0, "gm_id_bias_10n": 17.4, "gm_id_load_3u": 11.1}
    found = study.predicted(coefficients, sizes, gm_ids)
    # 1.414 x 8.2 mV / sqrt(120) = 1.0586 mV
    assert found["pair_offset_mv"] == pytest.approx(1.0586, rel=1e-4)
    # 13 / V x sqrt(2.3671 mV^2 + 0.9664 mV^2) = 3.3238 %
    assert found["err_d6_1u_pct"] == pytest.approx(0.033238, rel=1e-4)
    # 13 / V x sqrt(2.3671 mV^2 + 1.1836 mV^2) = 3.4404 %
    assert found["err_d5_1u_pct"] == pytest.approx(0.034404, rel=1e-4)
    # 13 / V x sqrt(1.1836 mV^2 + 0.9664 mV^2) = 1.9864 %
    assert found["m5_over_m6_1u"] == pytest.approx(0.019864, rel=1e-4)
    # 11.1 / V x 1.414 x 12 mV / sqrt(150) = 1.5381 %
    assert found["err_d2_3u_pct"] == pytest.approx(0.015381, rel=1e-4)


def test_missing_cell_is_refused(tmp_path):
    cells, _ = read(DESIGN)
    del cells["current_mirror_load"]
    with pytest.raises(study.MatchingError, match="no cell current_mirror_load"):
        study.areas(cells, sky130)


# ---- the draw ------------------------------------------------------------------------
def samples(tmp_path, offsets, void=()):
    folder = tmp_path / "samples"
    for seed, offset in enumerate(offsets, 1):
        if seed in void:
            write_run(folder / f"typical_sample_{seed}", RUN + "Error: the run stopped\n")
        else:
            write_run(folder / f"typical_sample_{seed}", pair_offset_mv=offset, err_d6_1u_pct=3.0 * offset)
    return folder


def test_samples_in_seed_order_with_void_listed(tmp_path):
    offsets = [float(k) for k in range(12)]
    taken, void = study.sample_runs(samples(tmp_path, offsets, void={3}), 10)
    # seeds 1, 2, 4 .. 11: sample_10 and sample_11 sort after sample_9
    assert [values["pair_offset_mv"] for values in taken] == [0.0, 1.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
    assert [name for name, _ in void] == ["typical_sample_3"] and "has an error" in void[0][1]


def test_too_few_samples(tmp_path):
    with pytest.raises(study.MatchingError, match="2 valid sample runs, not 3"):
        study.sample_runs(samples(tmp_path, [0.0, 1.0, 2.0], void={2}), 3)


def report_for(sigma, expected, count=30):
    seen = {name: expected for name in (study.OFFSET, *study.RATIOS, *study.OUTPUT_RATIOS)}
    seen[study.OFFSET] = sigma
    wanted = dict(seen)
    wanted[study.OFFSET] = expected
    return study.draw_report(seen, wanted, count, [])


@pytest.mark.parametrize("sigma, failed", [(1.499, False), (1.501, True)])
def test_offset_target_edge(sigma, failed):
    text, found = report_for(sigma, sigma)
    assert found is failed and ("misses by 0.001 mV" in text) is failed


@pytest.mark.parametrize("factor, fits", [(1.0, True), (2.0, False), (0.5, False)])
def test_factor_of_two_is_caught(factor, fits):
    text, found = report_for(1.0 * factor, 1.0)
    assert found is not fits
    assert ("outside the chi-square bounds" in text) is not fits


def test_drawn_sigma_by_hand(tmp_path):
    offsets = [-1.0, 0.0, 1.0, 2.0]
    taken, _ = study.sample_runs(samples(tmp_path, offsets), 4)
    seen = study.drawn(taken)
    # sample sigma of -1, 0, 1, 2 is sqrt(5/3)
    assert seen["pair_offset_mv"] == pytest.approx(math.sqrt(5 / 3))
    logs = [math.log(1 + 3.0 * value / 100) for value in offsets]
    mean = sum(logs) / 4
    assert seen["err_d6_1u_pct"] == pytest.approx(math.sqrt(sum((v - mean) ** 2 for v in logs) / 3))
    # M5 stays at its recorded error while M6 moves, so M5 / M6 spreads as M6 does
    assert seen["m5_over_m6_1u"] == pytest.approx(seen["err_d6_1u_pct"], rel=1e-9)


# ---- command line ----------------------------------------------------------------------
def test_command_line(tmp_path, capsys):
    folder = corners(tmp_path, err_d5_1u_pct=1.0)
    assert study.main(["--kit", "sky130", "--corners", str(folder)]) == 0
    # equal figures elsewhere: the first run in order is named
    assert "d5_1u      1.729 % at slow_hot, -40 C  meets" in capsys.readouterr().out
    missed = corners(tmp_path / "missed", err_d6_1u_pct=2.5)
    assert study.main(["--kit", "sky130", "--corners", str(missed)]) == 1
    assert study.main(["--kit", "nokit", "--corners", str(folder)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert study.main(["--kit", "sky130", "--samples", str(tmp_path / "absent")]) == 2
    with pytest.raises(SystemExit):
        study.main(["--kit", "sky130"])
