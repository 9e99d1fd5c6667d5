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

# Typical corner of the specification: tt, 3.3 V, 27 C.
TYPICAL = ("tt", 3.3, 27)


def run(folder, bench, cells, corner=TYPICAL, params=None, timeout=900):
    """Standard output of ngspice on benches/BENCH.sp, its title dropped, after the kit's models and the cells.

    cells are names of schematics in schematics(). params are .param
    lines placed after the deck's own, so they override them.
    """
    process, vdd, temp = corner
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
