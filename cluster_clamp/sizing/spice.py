# ---------------------------------------------------------------------------
# sizing/spice.py: ngspice runs on each kit's device models
# ---------------------------------------------------------------------------
import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


class UnknownKit(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Simulation:
    """How one kit's 5 V devices are instantiated and read back in ngspice."""

    name: str
    folder: str                      # under PDK_ROOT
    devices: dict                    # role: model name
    length_unit: str                 # "" when the kit's models take um, "u" when they take metres
    spiceinit: tuple
    lmin: float                      # um
    wmin: float

    def library(self, process):
        """The lines that load the kit's transistor models at one process corner."""
        root = pdk_root()
        if self.name == "sky130":
            return [f".lib {root}/{self.folder}/libs.tech/combined/sky130.lib.spice {process}"]
        return [f".lib {root}/{self.folder}/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}"]

    def instance(self, name, role, drain, gate, source, bulk, w, l):
        unit = self.length_unit
        return f"x{name} {drain} {gate} {source} {bulk} {self.devices[role]} w={w:g}{unit} l={l:g}{unit}"

    def operating(self, name, role, quantity):
        """The ngspice vector of one operating-point quantity of an instance."""
        if self.name == "sky130":
            inner = {"vdsat": "vdsat", "gm": "gm", "gds": "gds", "id": "id", "cgg": "cgg", "overlap": "cgso"}[quantity]
            return f"@m.x{name}.m{self.devices[role]}[{inner}]"
        inner = {"vdsat": "vdss", "gm": "gm", "gds": "gds", "id": "ids", "cgg": "cgg", "overlap": "cgsol"}[quantity]
        return f"@n.x{name}.n{self.devices[role]}[{inner}]"


def _osdi():
    folder = Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi")
    return tuple(f"osdi {path}" for path in sorted(folder.glob("*.osdi")))


KITS = {
    "sky130": dict(folder="sky130A", devices={"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"},
                   length_unit="", lmin=0.5, wmin=0.42),
    "sg13g2": dict(folder="ihp-sg13g2", devices={"nfet": "sg13_hv_nmos", "pfet": "sg13_hv_pmos"},
                   length_unit="u", lmin=0.45, wmin=0.3),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models cannot be found")
    return root


def simulation(kit):
    if kit not in KITS:
        raise UnknownKit(f"unknown kit '{kit}': the kits are {', '.join(KITS)}")
    entry = KITS[kit]
    if not Path(pdk_root(), entry["folder"]).is_dir():
        raise SpiceError(f"the kit {kit} is not installed under {pdk_root()}")
    common = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")
    extra = ("set ngbehavior=hsa",) if kit == "sky130" else _osdi()
    return Simulation(name=kit, spiceinit=common + extra, **entry)


# ===========================================================================
# One run
# ===========================================================================
def run(kit, folder, title, process, temp, body, control):
    """ngspice's standard output for a deck at one process corner and temperature, run in folder."""
    sim = simulation(kit) if isinstance(kit, str) else kit
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(sim.spiceinit) + "\n")
    lines = [f"* {title}", *sim.library(process), f".temp {temp:g}", *body,
             ".control", *control, ".endc", ".end"]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise SpiceError(f"ngspice did not start: {error}") from None
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    trouble = re.search(r"^.*(\berror\b|Timestep too small|simulation\(s\) aborted|Unable to open).*$", text, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or trouble:
        where = trouble[0].strip() if trouble else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {where}")
    return result.stdout


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(text, name, where="ngspice"):
    """The one value printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SpiceError(f"{where}: expected one value of {name}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise SpiceError(f"{where}: {name} is not a finite number")
    return value


def columns(path, names):
    """The columns of a wrdata file as lists, one per name, with the sweep variable dropped."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error.strerror}") from None
    table = {name: [] for name in names}
    for row in rows:
        if len(row) != 2 * len(names):
            raise SpiceError(f"{path}: a row has {len(row)} columns, not {2 * len(names)}")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise SpiceError(f"{path}: a row is not numbers: {' '.join(row)[:80]}") from None
        for index, name in enumerate(names):
            table[name].append(numbers[2 * index + 1])
    if not rows:
        raise SpiceError(f"{path} holds no rows")
    return table
