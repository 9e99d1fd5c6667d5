# ---------------------------------------------------------------------------
# test_chain_caps.py: chain capacitance from an extracted netlist
# ---------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from cluster_clamp.extract import chain_caps
from cluster_clamp.extract.chain_caps import (SIDEWALL_LABELS, SIDEWALL_TOLERANCE, CapsError, bench_figures, capacitors,
                                              figures, model_check, sidewall_check, summary)
from cluster_clamp.sizing.chain_rc import F3DB_TOLERANCE, SWITCH, bench_path, judge

CASES = Path(__file__).parent / "cases"

# Two cells: CHA - S1 - N1 - S2 - IN, gates G1 and G2.
TWO_CELLS = """\
* two_cells, extracted by Magic
.subckt two_cells FB IN VDD VSS
X0 xch_s1 xch_g1 cha cha sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
C0 xch_n1 VSS 10e-15
C1 xch_s1 VDD 2e-15
C2 xch_s2 VSS 1e-15
C3 xch_n1 xch_g1 3e-15
C4 xch_s1 IN 0.5e-15
C5 cha xch_n1 1e-15
C6 cha xch_s1 4e-15
C7 xch_s1 xch_n1 4e-15
C8 xch_n1 xch_s2 6e-15
C9 xch_s2 IN 3e-15
C10 xch_g2 VSS 5e-15
C11 xch_g1 VDD 2e-15
C12 cha IN 7e-15
.ends two_cells
"""


def two_cells():
    return summary(capacitors(TWO_CELLS, "two_cells"), 2, "xch_", "cha", "IN")


# ---- netlist --------------------------------------------------------------

def test_capacitors_of_the_named_cell_only():
    text = TWO_CELLS + ".subckt other A B\nC0 A B 1e-12\n.ends other\n"
    found = capacitors(text, "two_cells")
    assert len(found) == 13
    assert ("cha", "IN", 7e-15) in found


@pytest.mark.parametrize("line", ["C0 a b", "C0 a b 1e-15 m=2", "C0 a b 4f", "C0 a b -1e-15", "C0 a b nan"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(CapsError, match="line 3"):
        capacitors(f"* cell\n.subckt cell a b\n{line}\n.ends\n", "cell")


def test_missing_cell_fails():
    with pytest.raises(CapsError, match="no .subckt two_cells"):
        capacitors(".subckt other a b\n.ends\n", "two_cells")


# ---- summary by hand ------------------------------------------------------

def test_ground_gates_and_ends_by_hand():
    found = two_cells()
    assert found["c_ground_magic_ff"] == pytest.approx(10 + 2 + 1)
    assert found["c_to_gates_ff"] == pytest.approx(3)
    assert found["c_to_ends_ff"] == pytest.approx(0.5 + 1 + 4 + 3)
    assert found["c_gates_ground_ff"] == pytest.approx(5 + 2)
    assert found["c_middle_well_magic_ff"] == pytest.approx(10)


def test_across_each_cell_by_hand():
    # cell 1: 1 fF direct, 4 fF in series with 4 fF; cell 2: 6 fF in series with 3 fF
    assert two_cells()["c_across_ff"] == pytest.approx(((1 + 2) + 2) / 2)


def test_missing_chain_net_fails():
    text = TWO_CELLS.replace("C8 xch_n1 xch_s2 6e-15\n", "").replace("C9 xch_s2 IN 3e-15\n", "")
    text = text.replace("C2 xch_s2 VSS 1e-15\n", "")
    with pytest.raises(CapsError, match="xch_s2"):
        summary(capacitors(text, "two_cells"), 2, "xch_", "cha", "IN")


# ---- figures of a run log ---------------------------------------------------

def test_figures_read_echo_and_meas_lines():
    text = "z_200m_v1p65 = 1.99997E+08\nph10k_200m_v1p65    =  -2.417800e+01\n  3.3  108953\nnote = text\n"
    assert figures(text) == {"z_200m_v1p65": 1.99997e8, "ph10k_200m_v1p65": -24.178}


# ---- the RC model against a recorded bench run ---------------------------

def recorded():
    return figures((CASES / "chain_typical_figures.txt").read_text())


def recorded_caps(logged):
    return {"c_ground_ff": logged["c_ground_ff"], "c_across_ff": logged["c_across_ff"]}


def test_model_holds_the_recorded_run():
    logged = recorded()
    lines, held = model_check(recorded_caps(logged), logged, 8)
    assert held, lines
    for gain in ("200m", "1g"):
        assert any(line.startswith(f"rc_f3db_{gain}_khz = ") for line in lines)
    assert any(line.startswith("note: z_1g reads 1.0042e+09 ohm on the bench") for line in lines)


@pytest.mark.parametrize("name, scale", [("f3db_200m_v1p65_khz", 2.0), ("f3db_200m_v1p65_khz", 0.5),
                                         ("ph10k_200m_v1p65", -1.0), ("cf_built_200m_v1p65_ff", 2.0),
                                         ("f3db_1g_v1p65_khz", 2.0), ("f3db_1g_v1p65_khz", 0.5),
                                         ("ph10k_1g_v1p65", -1.0), ("cf_built_1g_v1p65_ff", 2.0)])
def test_model_catches_a_factor_of_two_or_a_swapped_sign(name, scale):
    logged = recorded()
    logged[name] *= scale
    _, held = model_check(recorded_caps(logged), logged, 8)
    assert not held


@pytest.mark.parametrize("gain", ["200m", "1g"])
@pytest.mark.parametrize("step, ok", [(F3DB_TOLERANCE + 0.005, False), (F3DB_TOLERANCE - 0.005, True),
                                      (-F3DB_TOLERANCE - 0.005, False), (-F3DB_TOLERANCE + 0.005, True)],
                         ids=["high_past", "high_within", "low_past", "low_within"])
def test_recorded_bandwidth_just_past_the_limit(gain, step, ok):
    logged = recorded()
    model = bench_path(bench_figures(recorded_caps(logged), logged), gain, 8, SWITCH).f3db() / 1e3
    logged[f"f3db_{gain}_v1p65_khz"] = model * (1 + step)
    _, held = model_check(recorded_caps(logged), logged, 8)
    assert held is ok


def test_cf200m_counted_twice_fails_the_recorded_run():
    # The bench's 3.04 kHz at 1 GV/A against the old construction's 2.65 kHz
    logged = recorded()
    values = bench_figures(recorded_caps(logged), logged)
    counted_twice = dataclasses.replace(bench_path(values, "1g", 8, SWITCH), cf_chain=values["cf_200m_ff"] * 1e-15)
    found = {name: (bench, model, ok) for name, bench, model, _, _, ok in judge(counted_twice, values, "1g")}
    bench, model, ok = found["f3db_1g_khz"]
    assert bench == pytest.approx(3.04, abs=0.005) and model == pytest.approx(2.65, abs=0.005)
    assert ok is False


def test_figure_printed_twice_fails():
    logged = figures((CASES / "chain_typical_figures.txt").read_text() + "f3db_200m_v1p65_khz = 24.5011\n")
    with pytest.raises(CapsError, match="more than once"):
        model_check(recorded_caps(logged), logged, 8)


@pytest.mark.parametrize("name", ["ph100k_200m_v1p65", "ph100k_1g_v1p65", "cf_built_1g_v1p65_ff", "z_1g_v1p65"])
def test_missing_bench_figure_fails(name):
    logged = recorded()
    del logged[name]
    with pytest.raises(CapsError, match=name):
        model_check(recorded_caps(logged), logged, 8)


# ---- the well include against the kit diode --------------------------------

def sidewall_figures(scale=1.0, label=None):
    """The N4 figures of a run, with the include's figure at one VCLAMP (or all) scaled."""
    logged = {}
    for each in SIDEWALL_LABELS:
        logged[f"c_n4_side_model_{each}_ff"] = 12.873
        logged[f"c_n4_added_{each}_ff"] = 12.873 * (scale if label in (None, each) else 1.0)
    return logged


def test_sidewall_holds_within_the_limit():
    lines, held = sidewall_check(sidewall_figures())
    assert held and len(lines) == 3 and all("+0.00 %" in line for line in lines)


@pytest.mark.parametrize("scale, held", [(1 + 0.99 * SIDEWALL_TOLERANCE, True), (1 + 1.01 * SIDEWALL_TOLERANCE, False),
                                         (1 - 0.99 * SIDEWALL_TOLERANCE, True), (1 - 1.01 * SIDEWALL_TOLERANCE, False),
                                         (2.0, False), (0.5, False), (0.0, False)])
def test_sidewall_limit_in_both_directions(scale, held):
    for label in SIDEWALL_LABELS:
        assert sidewall_check(sidewall_figures(scale, label))[1] is held


def test_sidewall_of_nan_fails():
    assert not sidewall_check(sidewall_figures(float("nan"), "v2p3"))[1]


@pytest.mark.parametrize("change, message", [("drop_added", "c_n4_added_v1p65_ff"), ("drop_model", "c_n4_side_model_v1p0_ff"),
                                             ("zero_model", "perimeter part on N4 reads 0"),
                                             ("nan_model", "perimeter part on N4 reads nan")])
def test_sidewall_missing_or_garbled_fails(change, message):
    logged = sidewall_figures()
    if change == "drop_added":
        del logged["c_n4_added_v1p65_ff"]
    elif change == "drop_model":
        del logged["c_n4_side_model_v1p0_ff"]
    else:
        logged["c_n4_side_model_v2p3_ff"] = 0.0 if change == "zero_model" else float("nan")
    with pytest.raises(CapsError, match=message):
        sidewall_check(logged)


def test_sidewall_printed_twice_fails():
    text = "".join(f"{name} = {value}\n" for name, value in sidewall_figures().items()) + "c_n4_added_v1p0_ff = 12.9\n"
    with pytest.raises(CapsError, match="more than once"):
        sidewall_check(figures(text))


# ---- command line -----------------------------------------------------------

def test_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert chain_caps.main([]) == 2


def test_schematic_netlist_prints_no_capacitance(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt feedback_chain FB IN\n.ends\n")
    log = tmp_path / "run.log"
    log.write_text("z_200m_v1p65 = 2e8\n")
    assert chain_caps.main(["--netlist", str(netlist), "--log", str(log)]) == 0
    assert "=" not in capsys.readouterr().out


def test_missing_well_figure_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TWO_CELLS.replace("two_cells", "feedback_chain"))
    log = tmp_path / "run.log"
    log.write_text("z_200m_v1p65 = 2e8\n")
    assert chain_caps.main(["--netlist", str(netlist), "--log", str(log)]) == 1


def test_missing_netlist_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("c_wells_added_ff = 1\n")
    assert chain_caps.main(["--netlist", str(tmp_path / "none.spice"), "--log", str(log)]) == 1


def test_sidewall_miss_fails_the_run(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TWO_CELLS.replace("two_cells", "feedback_chain"))
    log = tmp_path / "run.log"
    logged = sidewall_figures(1.03, "v1p65")
    log.write_text("c_wells_added_ff = 90\n" + "".join(f"{name} = {value}\n" for name, value in logged.items()))
    assert chain_caps.main(["--netlist", str(netlist), "--log", str(log)]) == 1
    assert "include's capacitor on N4 and the kit diode disagree" in capsys.readouterr().err
