# ---------------------------------------------------------------------------
# blocks/gain_switch.py: gain-select transmission gates and their decode
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Drawing
from ..primitives.guarded import Mos, Primitive
from .paired_rows import paired_cell, paired_rows

# Transmission gates: name, the two sides, the nets on the nfet and pfet gates.
GATES = [
    ("T2M",   "FB",  "R2M",  "S2M",   "S2MB"),
    ("T200M", "FB",  "CHA",  "S200M", "S200MB"),
    ("T1G",   "FB",  "DTOP", "GSEL1", "G1B"),
    ("TTAP",  "TAP", "CHA",  "GSEL1", "G1B"),
]

# The gate from FB to the divider carries the divider's current, 1.25 uA for
# each volt of swing, and its resistance adds to the 800 kOhm divider, so it is
# drawn wider than the gates that carry only the chain's nanoamperes.
DIVIDER_GATE = "T1G"

# GSEL1 GSEL0 -> gates that conduct; 11 is decoded as 10 until the stretch gain exists.
CONDUCTING = {
    (0, 0): ("T2M",),
    (0, 1): ("T200M",),
    (1, 0): ("T1G", "TTAP"),
    (1, 1): ("T1G", "TTAP"),
}

# Each pfet over the nfet of the same name. Gates and outputs of a pair share
# their column, and the decode sits next to the gates it drives.
COLUMNS = ["T2M", "S2MB", "S2M2", "S2M1", "G0B", "S200M2", "S200M1", "S200MB", "T200M", "TTAP", "T1G", "G1B"]
# Room between columns, so that the hvntm of two neighbouring nfets keeps its
# 0.7 um spacing (hvntm.2) past the gate pad of the right one.
COLUMN_GAP = 0.6


@dataclasses.dataclass(frozen=True)
class GainSwitch(Primitive):
    """Transmission gates on the FB side of each feedback path, and their decode from GSEL1 and GSEL0."""

    switch_n_w: float = 2.0
    switch_p_w: float = 2.0
    switch_l: float = 0.5
    divider_n_w: float = 21.0
    divider_p_w: float = 21.0
    divider_fingers: int = 3
    logic_n_w: float = 1.0
    logic_p_w: float = 2.0
    logic_l: float = 0.5
    name: str = "gain_switch"
    ports = ("FB", "R2M", "CHA", "DTOP", "TAP", "GSEL1", "GSEL0", "VDD", "VSS")

    def inverter(self, name, a, y):
        return [Mos(f"MP{name}", "pfet", self.logic_p_w, self.logic_l, 1, y, a, "VDD", "VDD"),
                Mos(f"MN{name}", "nfet", self.logic_n_w, self.logic_l, 1, y, a, "VSS", "VSS")]

    def nor(self, name, a, b, y):
        middle = f"X{name}"
        return [Mos(f"MP{name}1", "pfet", self.logic_p_w, self.logic_l, 1, middle, a, "VDD", "VDD"),
                Mos(f"MP{name}2", "pfet", self.logic_p_w, self.logic_l, 1, y, b, middle, "VDD"),
                Mos(f"MN{name}1", "nfet", self.logic_n_w, self.logic_l, 1, y, a, "VSS", "VSS"),
                Mos(f"MN{name}2", "nfet", self.logic_n_w, self.logic_l, 1, y, b, "VSS", "VSS")]

    def decode(self):
        return (self.inverter("G0B", "GSEL0", "G0B") + self.inverter("G1B", "GSEL1", "G1B")
                + self.nor("S2M", "GSEL1", "GSEL0", "S2M") + self.inverter("S2MB", "S2M", "S2MB")
                + self.nor("S200M", "GSEL1", "G0B", "S200M") + self.inverter("S200MB", "S200M", "S200MB"))

    def switches(self):
        found = []
        for name, side, path, on, off in GATES:
            n_w, p_w, fingers = self.switch_n_w, self.switch_p_w, 1
            if name == DIVIDER_GATE:
                n_w, p_w, fingers = self.divider_n_w, self.divider_p_w, self.divider_fingers
            found += [Mos(f"MN{name}", "nfet", n_w, self.switch_l, fingers, path, on, side, "VSS"),
                      Mos(f"MP{name}", "pfet", p_w, self.switch_l, fingers, path, off, side, "VDD")]
        return found

    def devices(self):
        return self.decode() + self.switches()

    def guards(self):
        return [("pfets", "ntap", "VDD"), ("nfets", "ptap", "VSS"), ("cell", "ptap", "VSS")]

    def draw(self, kit):
        top = Drawing(kit, self.name)
        found = {mos.name: mos for mos in self.devices()}
        columns = [(found.pop(f"MP{name}"), found.pop(f"MN{name}")) for name in COLUMNS]
        if found:
            raise ValueError(f"{self.name}: no column holds {', '.join(sorted(found))}")
        upper, lower = paired_rows(top, columns, COLUMN_GAP, "VDD", "VSS")
        guards, _ = paired_cell(top, upper, lower, "VSS", self.ports)
        return top, guards
