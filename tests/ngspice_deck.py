# ---------------------------------------------------------------------------
# tests/ngspice_deck.py: one ngspice run on the kit's tt library
# ---------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def simulate(folder, title, cells, body, control):
    """Standard output of ngspice on a deck of the cells' text, the body lines and the control lines."""
    (folder / "cells.spice").write_text(cells)
    lines = [f"* {title}", f".lib {library()} tt", ".include cells.spice", *body,
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise AssertionError("ngspice failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return result.stdout


def printed(stdout, name):
    """The number that ngspice printed as name = value."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", stdout, re.MULTILINE)
    if not found:
        raise AssertionError(f"ngspice printed no {name}:\n" + stdout[-2000:])
    return float(found[1])
