# ---------------------------------------------------------------------------
# tests/bench_deck.py: one run of a bench deck on the built schematics
# ---------------------------------------------------------------------------
import subprocess
import tempfile
from pathlib import Path

from cluster_clamp.build import build
from cluster_clamp.sizing import spice

ROOT = Path(__file__).resolve().parent.parent

# Folder of the schematics that the runs include; built once from the description.
SPICE = None


def schematics():
    """The folder of freshly built SKY130 schematics, so that no run reads a stale build/."""
    global SPICE
    if SPICE is None:
        out = Path(tempfile.mkdtemp(prefix="bench_deck_"))
        build(ROOT / "designs" / "clamp.toml", "sky130", out)
        SPICE = out / "spice"
    return SPICE


def run(folder, bench, cells, params=None, timeout=900):
    """Standard output of ngspice on benches/BENCH.sp at the typical corner, its title dropped, after the cells.

    The kit's library is loaded at tt with nominal resistors and capacitors, so
    the runs stand for the typical corner only (tt, 3.3 V, 27 C).
    cells are names of schematics in schematics(). params are .param
    lines placed after the deck's own, so they override them.
    """
    process, vdd, temp = "tt", 3.3, 27
    sim = spice.simulation("sky130")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(sim.spiceinit) + "\n")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    body, control = deck.split(".control", 1)
    lines = [f"* {bench} at {process}, {vdd} V, {temp} C", *sim.library(process), f".temp {temp}", f".param vdd={vdd}",
             *(f".include {schematics() / f'{cell}.spice'}" for cell in cells), body]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.control" + control)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        raise AssertionError("ngspice failed:\n" + result.stdout[-3000:] + result.stderr[-2000:])
    return result.stdout
