# ---------------------------------------------------------------------------
# tests/test_chain_floor.py: chain gate floor post step and thermal voltage
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from cluster_clamp.extract import chain_floor
from cluster_clamp.extract.chain_floor import FLOOR_UT, GAINS, VCLAMPS, FloorError, judge, reach, sweep
from ngspice_deck import printed, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "chain.sp"

UT_MV = 25.8649
FLOOR = FLOOR_UT * UT_MV * 1e-3
HEADER = "v-sweep current " + " ".join(f"v(xdut.xch_g{index})" for index in range(1, 9))


# ---- made-up runs ---------------------------------------------------------------
def rows_text(rows):
    """A wrdata file of (sweep, current, [eight gates]) rows."""
    lines = [HEADER] + [" ".join(f"{value:.10e}" for value in (x, amps, *gates)) for x, amps, gates in rows]
    return "\n".join(lines) + "\n"


def linear_sweep(rest_gate, slope, low=-1.0, high=1.0, step=0.01, ohms=200e6):
    """FB swept through rest, every gate at rest_gate + slope * (FB - VCLAMP) but the first, 1 mV higher."""
    count = round((high - low) / step)
    rows = []
    for index in range(count + 1):
        x = round(low + index * step, 9)
        lowest = rest_gate + slope * x
        rows.append((x, x / ohms, [lowest + 1e-3] + [lowest] * 7))
    return rows


def write_run(folder, gates=None, slope=1.0, ut_mv=UT_MV, extra=""):
    """A run folder: the log's figures and one sweep per gain and VCLAMP."""
    gates = gates or {}
    log = [f"ut_mv = {ut_mv}", "temp_c = 27"]
    for gain in GAINS:
        for vclamp in VCLAMPS:
            rest = gates.get((gain, vclamp), 0.5)
            log.append(f"gate_min_{gain}_{vclamp} = {rest}")
            (folder / f"floor_{gain}_{vclamp}.txt").write_text(rows_text(linear_sweep(rest, slope)))
    (folder / "run.log").write_text("\n".join(log) + "\n" + extra)
    return folder


def run_main(folder, capsys):
    code = chain_floor.main(["--folder", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def figure(out, name):
    found = [line.split("=")[1] for line in out.splitlines() if line.split("=")[0].strip() == name]
    assert len(found) == 1, out
    return float(found[0])


# ---- the floor at rest --------------------------------------------------------------
def test_floor_just_met_and_just_missed(tmp_path, capsys):
    (tmp_path / "met").mkdir()
    met = write_run(tmp_path / "met", {("200m", "v1p0"): FLOOR + 1e-6})
    code, out, _ = run_main(met, capsys)
    assert code == 0 and figure(out, "floor_misses") == 0
    assert figure(out, "gate_margin_200m_v1p0_mv") == pytest.approx(1e-3, abs=1e-4)
    assert "floor: every lowest gate at rest" in out

    (tmp_path / "missed").mkdir()
    missed = write_run(tmp_path / "missed", {("200m", "v1p0"): FLOOR - 1e-6})
    code, out, _ = run_main(missed, capsys)
    assert code == 0 and figure(out, "floor_misses") == 1
    assert figure(out, "gate_margin_200m_v1p0_mv") == pytest.approx(-1e-3, abs=1e-4)
    assert "floor: missed at rest" in out and "200 MV/A at VCLAMP 1.0 V" in out


def test_a_miss_keeps_every_other_figure(tmp_path, capsys):
    write_run(tmp_path, {("1g", "v1p0"): 0.037})
    code, out, _ = run_main(tmp_path, capsys)
    assert code == 0
    for gain in GAINS:
        for vclamp in VCLAMPS:
            figure(out, f"gate_margin_{gain}_{vclamp}_mv")
    assert figure(out, "gate_margin_1g_v1p0_mv") == pytest.approx(37 - 4 * UT_MV, abs=1e-3)
    assert "range_1g_v1p0: the floor is missed at rest and reached only beyond" in out


def test_four_thermal_voltages_follow_the_log(tmp_path, capsys):
    write_run(tmp_path, ut_mv=20.0913)
    code, out, _ = run_main(tmp_path, capsys)
    assert code == 0 and figure(out, "floor_4ut_mv") == pytest.approx(80.3652, abs=1e-3)


# ---- the input current where the lowest gate reaches 4 UT -----------------------
def test_currents_in_both_directions(tmp_path, capsys):
    # Gates that follow FB one for one: into IN the lowest gate falls to the floor
    # (0.4 V - 0.1035 V below rest) and out of IN it only rises.
    write_run(tmp_path, gates={(gain, vclamp): 0.4 for gain in GAINS for vclamp in VCLAMPS})
    code, out, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert figure(out, "i_4ut_in_200m_v1p65_na") == pytest.approx((0.4 - FLOOR) / 200e6 * 1e9, rel=1e-4)
    assert "i_4ut_out_200m_v1p65: not reached out of IN" in out
    assert "range_200m_v1p65: the floor holds from rest up to 1.483 nA into IN and up to no limit" in out


def test_reach_just_past_the_floor():
    rows = [(0.0, 0.0, FLOOR + 0.02), (-0.01, -1e-10, FLOOR + 0.01), (-0.02, -2e-10, FLOOR)]
    assert reach(rows, FLOOR, True) is None
    rows.append((-0.03, -3e-10, FLOOR - 0.01))
    volts, amps = reach(rows, FLOOR, True)
    assert volts == pytest.approx(-0.02) and amps == pytest.approx(-2e-10)
    below = [(0.0, 0.0, FLOOR - 0.02), (0.01, 1e-10, FLOOR - 1e-9), (0.02, 2e-10, FLOOR + 0.01)]
    volts, amps = reach(below, FLOOR, False)
    assert volts == pytest.approx(0.01 + 1e-9, abs=1e-8) and amps == pytest.approx(1e-10, rel=1e-6)


@pytest.mark.parametrize("low", [0, 7])
def test_the_lowest_of_the_eight_gates_counts(tmp_path, low):
    gates = [0.3] * 8
    gates[low] = 0.2
    other = [0.3] * 8
    other[7 - low] = 0.25
    path = tmp_path / "floor.txt"
    path.write_text(rows_text([(-0.01, -1e-10, other), (0.0, 0.0, gates), (0.01, 1e-10, other)]))
    halves = sweep(path)
    assert [row[2] for row in halves["down"]] == [0.2, 0.25]
    assert [row[2] for row in halves["up"]] == [0.2, 0.25]


def test_recorded_sweep_reads():
    halves = sweep(CASES / "chain_floor_sweep.txt")
    assert abs(halves["down"][0][0]) < 1e-9 and halves["down"][0] == halves["up"][0]
    assert len(halves["down"]) == len(halves["up"]) == 4
    assert halves["down"][1][0] < 0 < halves["up"][1][0]
    assert halves["down"][0][2] == pytest.approx(0.27474090662)


# ---- inputs that must fail -----------------------------------------------------------
def broken(tmp_path, capsys, edit):
    write_run(tmp_path)
    edit(tmp_path)
    code, _, err = run_main(tmp_path, capsys)
    return code, err


@pytest.mark.parametrize("edit, message", [
    (lambda folder: (folder / "floor_1g_v2p3.txt").unlink(), "cannot read"),
    (lambda folder: (folder / "floor_1g_v2p3.txt").write_text(""), "does not start with"),
    (lambda folder: (folder / "floor_200m_v1p0.txt").write_text(
        (folder / "floor_200m_v1p0.txt").read_text().replace("e-01", "e-O1", 1)), "not 10 numbers"),
    (lambda folder: (folder / "floor_200m_v1p0.txt").write_text(
        "\n".join(line.rsplit(" ", 1)[0] for line in (folder / "floor_200m_v1p0.txt").read_text().splitlines())),
     "does not start with"),
    (lambda folder: (folder / "floor_200m_v1p0.txt").write_text(
        (folder / "floor_200m_v1p0.txt").read_text() + "nan " * 10 + "\n"), "not 10 numbers"),
    (lambda folder: (folder / "floor_200m_v1p65.txt").write_text(rows_text(linear_sweep(0.5, 1.0, low=0.01))),
     "does not pass through rest"),
    (lambda folder: (folder / "floor_200m_v1p65.txt").write_text(rows_text(linear_sweep(0.5, 1.0)[::-1])),
     "does not sweep FB upward"),
    (lambda folder: (folder / "floor_200m_v2p3.txt").write_text(rows_text(linear_sweep(0.6, 1.0))),
     "against 0.5 V at the operating point"),
    (lambda folder: (folder / "run.log").write_text("temp_c = 27\n"), "no ut_mv"),
    (lambda folder: (folder / "run.log").write_text((folder / "run.log").read_text() + "ut_mv = 25.8\n"),
     "more than once"),
    (lambda folder: (folder / "run.log").write_text(
        (folder / "run.log").read_text().replace(f"ut_mv = {UT_MV}", "ut_mv = 0")), "temperature was not read"),
    (lambda folder: (folder / "run.log").write_text(
        (folder / "run.log").read_text().replace("gate_min_1g_v1p65 = 0.5\n", "")), "no gate_min_1g_v1p65"),
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, edit, message):
    code, err = broken(tmp_path, capsys, edit)
    assert code == 1 and message in err, err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert chain_floor.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_judge_refuses_a_missing_sweep():
    found = {"ut_mv": UT_MV, **{f"gate_min_{gain}_{vclamp}": 0.5 for gain in GAINS for vclamp in VCLAMPS}}
    with pytest.raises(FloorError, match="no down sweep at 200m_v1p0"):
        judge(found, {})


# ---- the bench's thermal voltage in ngspice -----------------------------------------
def thermal_line():
    lines = [line for line in BENCH.read_text().splitlines() if line.split()[:1] == ["BUT"]]
    assert len(lines) == 1, "the chain bench must hold one BUT line"
    return lines[0]


@pytest.mark.parametrize("celsius", [-40, 27, 85])
def test_bench_reads_the_temperature_that_signoff_sets(tmp_path, celsius):
    # signoff sets the corner's temperature with a .temp line, as written here.
    body = [f".temp {celsius}", thermal_line()]
    control = ["op", "let ut_mv = 1e3*v(ut)", "print ut_mv"]
    found = printed(simulate(tmp_path, "thermal voltage of the chain bench", "", body, control), "ut_mv")
    assert found == pytest.approx(1e3 * 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19, rel=1e-5)


def test_a_fixed_thermal_voltage_is_caught(tmp_path):
    body = [".temp -40", thermal_line().replace("temper", "27")]
    control = ["op", "let ut_mv = 1e3*v(ut)", "print ut_mv"]
    found = printed(simulate(tmp_path, "thermal voltage at a fixed temperature", "", body, control), "ut_mv")
    assert not math.isclose(found, 20.0913, rel_tol=1e-3)
