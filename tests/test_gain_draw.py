# ---------------------------------------------------------------------------
# test_gain_draw.py: the 1 GV/A gain draw's arithmetic on made-up runs
# ---------------------------------------------------------------------------
import math
import re

import pytest

from cluster_clamp.sizing import gain_draw
from cluster_clamp.sizing.mismatch import MismatchError

BASE = {"bad_points": 0, "gain_out_err_pct": 1.0, "gain_in_err_pct": 2.0, "offset_mv": 0.0, "dv_mv": 125.0,
        "vbc": 0.79, "div_ratio": 8.0, "r_pixel": 125e6, "r_replica": 125e6, "chain_ratio": 1.0,
        "rep_i1": 1e-9, "rep_i2": 1e-9, "rep_i3": 1e-9, "rep_i4": 1e-9}


def run_folder(root, seed, **changes):
    folder = root / f"typical_sample_{seed}"
    folder.mkdir()
    values = {**BASE, **changes}
    (folder / "run.log").write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    (folder / "run.sp").write_text(f"* run\n.option seed={seed}\n")
    return folder


def test_systematic_and_sigma_of_each_step(tmp_path):
    folders = [run_folder(tmp_path, 1, gain_out_err_pct=1.0, gain_in_err_pct=3.0),
               run_folder(tmp_path, 2, gain_out_err_pct=3.0, gain_in_err_pct=5.0)]
    found = gain_draw.draw(folders)
    assert (found.mean_out, found.mean_in) == pytest.approx((2.0, 4.0))
    assert found.sigma_out == pytest.approx(math.sqrt(2.0))
    # the worse step sets the figure: 4 + 3 * 1.414
    assert found.worst() == pytest.approx(4.0 + 3 * math.sqrt(2.0))


def test_worst_takes_the_larger_step_in_either_order(tmp_path):
    first = tmp_path / "a"
    second = tmp_path / "b"
    first.mkdir()
    second.mkdir()
    out_worse = gain_draw.draw([run_folder(first, 1, gain_out_err_pct=-6.0, gain_in_err_pct=1.0),
                                run_folder(first, 2, gain_out_err_pct=-8.0, gain_in_err_pct=1.0)])
    in_worse = gain_draw.draw([run_folder(second, 1, gain_out_err_pct=1.0, gain_in_err_pct=-6.0),
                               run_folder(second, 2, gain_out_err_pct=1.0, gain_in_err_pct=-8.0)])
    assert out_worse.worst() == pytest.approx(in_worse.worst())
    assert out_worse.worst() == pytest.approx(7.0 + 3 * math.sqrt(2.0))


def test_parts_by_hand(tmp_path):
    # replica chains at 1 +- 2 % in each sample: pooled sigma of ln over 3 degrees of freedom each
    spread = {"rep_i1": 1.02e-9, "rep_i2": 0.98e-9, "rep_i3": 1.02e-9, "rep_i4": 0.98e-9}
    folders = [run_folder(tmp_path, 1, chain_ratio=1.1, offset_mv=1.25, div_ratio=8.08, **spread),
               run_folder(tmp_path, 2, chain_ratio=1.0, offset_mv=-1.25, div_ratio=8.0, **spread)]
    parts = gain_draw.draw(folders).parts
    logs = [math.log(1.02), math.log(0.98)] * 2
    mean = sum(logs) / 4
    chain = math.sqrt(2 * sum((value - mean) ** 2 for value in logs) / 6)
    assert parts["replica chain"] == pytest.approx(100 * chain)
    assert parts["replica"] == pytest.approx(100 * chain / 2)
    ratio = math.log(1.1) / math.sqrt(2)
    assert parts["pixel chain"] == pytest.approx(100 * math.sqrt(ratio ** 2 - (chain / 2) ** 2))
    servo = (math.log(1.01) - math.log(0.99)) / math.sqrt(2)
    assert parts["servo"] == pytest.approx(100 * servo)
    assert parts["divider"] == pytest.approx(100 * math.log(1.01) / math.sqrt(2))


def test_limit_just_past_fails(tmp_path, capsys):
    # systematic 10 % exactly with no spread holds; 10.01 % does not
    root = tmp_path / "spec"
    root.mkdir()
    for seed in (1, 2):
        run_folder(root, seed, gain_out_err_pct=10.0, gain_in_err_pct=-10.0)
    assert gain_draw.main([str(root), "--count", "2"]) == 0
    other = tmp_path / "past"
    other.mkdir()
    for seed in (1, 2):
        run_folder(other, seed, gain_out_err_pct=10.01)
    assert gain_draw.main([str(other), "--count", "2"]) == 1
    assert "misses by 0.010 %" in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    ({"bad_points": 1}, "false solution"),
    ({"dv_mv": -1.0}, "not positive"),
    ({"chain_ratio": 0.0}, "not positive"),
])
def test_bad_runs_are_refused(tmp_path, change, message):
    with pytest.raises(MismatchError, match=message):
        gain_draw.figures(run_folder(tmp_path, 1, **change))


def test_missing_and_garbled_runs_fail(tmp_path):
    folder = run_folder(tmp_path, 1)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("dv_mv = 125.0", "dv_mv = 1x5"))
    with pytest.raises(MismatchError, match="dv_mv"):
        gain_draw.figures(folder)
    (folder / "run.log").write_text("Error: simulation interrupted\n")
    with pytest.raises(MismatchError, match="error"):
        gain_draw.figures(folder)
    (folder / "run.log").unlink()
    with pytest.raises(MismatchError):
        gain_draw.figures(folder)


def test_repeated_seeds_and_too_few_samples_fail(tmp_path):
    first = run_folder(tmp_path, 1)
    with pytest.raises(MismatchError, match="two samples"):
        gain_draw.draw([first])
    twin = tmp_path / "twin"
    twin.mkdir()
    with pytest.raises(MismatchError, match="seed of their own"):
        gain_draw.draw([first, run_folder(twin, 1)])


def test_too_few_valid_samples_fail(tmp_path):
    run_folder(tmp_path, 1)
    run_folder(tmp_path, 2, bad_points=1)
    assert gain_draw.main([str(tmp_path), "--count", "2"]) == 2


# ---- the bench at one point, against its own parts ----------------------------------
def test_gain_agrees_with_divider_times_chain(tmp_path):
    """Without mismatch the 1 GV/A gain of the step out of IN is the divider's ratio times the pixel chain.

    Both parts are read at that step. The switch to DTOP carries the divider's
    current, which added about 0.6 % at 2/0.5 um and adds under 0.1 % at the
    20/0.5 um of design review L4; a factor of 2 in either part, or a step
    taken the wrong way, is far outside.
    """
    import bench_deck

    text = bench_deck.run(tmp_path, "gain_draw", ["clamp_pixel", "gain_bias"])
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}
    assert values["bad_points"] == 0
    parts = values["div_ratio"] * values["r_pixel"] / 1e9
    assert 1 + values["gain_out_err_pct"] / 100 == pytest.approx(parts, rel=0.015)
    assert abs(values["gain_out_err_pct"] - 100 * (parts - 1)) < 0.1
