# ---------------------------------------------------------------------------
# test_description.py: description reading, kit lookup and build errors
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cluster_clamp import kits
from cluster_clamp.build import build
from cluster_clamp.description import DescriptionError, read

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "clamp.toml"

HEAD = 'kits = ["sky130"]\n'


def test_committed_description():
    cells, named = read(DESIGN)
    assert named == ["sky130"]
    with open(ROOT / "signoff" / "clamp_sky130.toml", "rb") as handle:
        signed = tomllib.load(handle)["library"]["cells"]
    assert list(cells) == signed


@pytest.mark.parametrize("caps", ['"C1"', '[["C1"]]', '[["C1", "4"]]', '[["C1", true]]', '[]', '[[1, 4]]'])
def test_bad_cap_pairs(tmp_path, caps):
    path = tmp_path / "clamp.toml"
    path.write_text(HEAD + f'[cell.x]\nprimitive = "mim_array"\ncaps = {caps}\n')
    with pytest.raises(DescriptionError, match="list of \\[name, count\\] pairs"):
        read(path)


def test_cap_pairs_read(tmp_path):
    path = tmp_path / "clamp.toml"
    path.write_text(HEAD + '[cell.x]\nprimitive = "mim_array"\ncaps = [["C1", 2], ["C2", 2]]\n')
    cells, _ = read(path)
    assert cells["x"].caps == (("C1", 2), ("C2", 2))


# ---- unknown kit -------------------------------------------------------------
def test_unknown_kit_message():
    with pytest.raises(kits.UnknownKit) as caught:
        kits.load("nokit")
    assert "nokit" in str(caught.value)
    for known in kits.KNOWN:
        assert known in str(caught.value)


def test_build_unknown_kit_writes_nothing(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(kits.UnknownKit):
        build(DESIGN, "nokit", out)
    assert list(out.iterdir()) == []


def test_cli_unknown_kit(tmp_path):
    result = subprocess.run([sys.executable, "-m", "cluster_clamp.build", "--kit", "nokit", "--out", str(tmp_path / "out")],
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stderr and "nokit" in result.stderr
    assert not (tmp_path / "out").exists()


# ---- description errors --------------------------------------------------------
CASES = {
    "garbled":    (HEAD + "[cell.guard_ring\nprimitive = 1\n", "not valid TOML"),
    "no cell":    (HEAD, r"no \[cell.NAME\]"),
    "primitive":  (HEAD + '[cell.x]\nprimitive = "capacitor"\n', "unknown primitive 'capacitor'"),
    "parameter":  (HEAD + '[cell.x]\nprimitive = "guard_ring"\nwidth = 2.0\n', "no parameter 'width'"),
    "string":     (HEAD + '[cell.x]\nprimitive = "guard_ring"\nw = "2.0"\n', "w must be a number"),
    "bool float": (HEAD + '[cell.x]\nprimitive = "guard_ring"\nw = true\n', "w must be a number"),
    "bool int":   (HEAD + '[cell.x]\nprimitive = "guard_ring"\nfingers = true\n', r"fingers must be a whole number"),
    "cap value":  (HEAD + '[cell.x]\nprimitive = "mim_cap"\nvalue = "6p"\n', "value must be a number"),
    "dummy rail": (HEAD + '[cell.x]\nprimitive = "mim_array"\ndummy_rail = 0\n', "dummy_rail must be a string"),
}


@pytest.mark.parametrize("case", CASES)
def test_description_error(tmp_path, case):
    text, message = CASES[case]
    path = tmp_path / "clamp.toml"
    path.write_text(text)
    with pytest.raises(DescriptionError, match=message):
        read(path)


def test_missing_description(tmp_path):
    with pytest.raises(DescriptionError, match="cannot read the description"):
        read(tmp_path / "absent.toml")


def test_bad_cell_writes_nothing(tmp_path):
    path = tmp_path / "clamp.toml"
    path.write_text(HEAD + '[cell.good]\nprimitive = "guard_ring"\n\n'
                    '[cell.bad]\nprimitive = "poly_resistor"\nvalue = -1.0\n')
    out = tmp_path / "out"
    with pytest.raises(ValueError, match="positive"):
        build(path, "sky130", out)
    assert not out.exists()
