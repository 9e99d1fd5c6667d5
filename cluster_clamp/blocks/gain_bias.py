# ---------------------------------------------------------------------------
# blocks/gain_bias.py: replica servo for VBC and the VBN diode
# ---------------------------------------------------------------------------
import dataclasses

from ..netlist import Subckt
from ..primitives.guarded import Mos
from .parts import part_of, place

PARTS = {
    "replica": "pseudo_resistor_chain",
    "unit":    "poly_resistor",
    "hold":    "mim_cap",
}


@dataclasses.dataclass(frozen=True)
class GainBias:
    """Replica chains held at VCLAMP, a servo that sets VBC, and the VBN diode of the array.

    IREF_PR is pushed into the replica's top, and IDV into a string of equal poly units
    from VCLAMP, whose taps give VCLAMP + dV: tap_1g units for the 1 GV/A target (GSEL1
    high) and units in all for 200 MV/A and 2 MV/A. The servo, a symmetrical OTA, drives
    VBC until the replica's top sits on the chosen tap, so each replica chain reads
    replicas * dV / IREF_PR. Its output pole on the hold capacitor is the servo loop's
    dominant pole.
    """

    replica: str = "pseudo_resistor_chain"
    unit: str = "poly_resistor_25k"
    hold: str = "mim_cap_vbc"
    replicas: int = 4
    units: int = 8
    tap_1g: int = 5
    diode_w: float = 6.35
    diode_l: float = 1.5
    pair_w: float = 40.0
    pair_l: float = 8.0
    pair_fingers: int = 4
    tail_w: float = 1.0
    tail_l: float = 12.0
    load_w: float = 20.0
    load_l: float = 20.0
    switch_n_w: float = 2.0
    switch_p_w: float = 2.0
    switch_l: float = 0.5
    name: str = "gain_bias"
    ports = ("VCLAMP", "IREF_PR", "IDV", "VBC", "VBN", "GSEL1", "VDD", "VSS")
    parts: dict = dataclasses.field(default=None, compare=False, repr=False)
    PARTS = PARTS

    def part(self, field):
        return part_of(self, field)

    def check(self):
        if self.replicas < 1:
            raise ValueError(f"{self.name}: the replica needs at least one chain, not {self.replicas}")
        if not 0 < self.tap_1g < self.units:
            raise ValueError(f"{self.name}: the 1 GV/A tap must lie inside the string of {self.units} units, not at {self.tap_1g}")

    def devices(self):
        self.check()

        def fingered(name, kind, w, l, fingers, d, g, s, b):
            finger = round(w / fingers, 6)
            return [Mos(f"{name}_{k + 1}", kind, finger, l, 1, d, g, s, b) for k in range(fingers)]

        found = [
            # VBN diode of the array
            Mos("MB", "nfet", self.diode_w, self.diode_l, 1, "VBN", "VBN", "VSS", "VSS"),

            # tap select: DV125 at 1 GV/A, the string's top otherwise
            Mos("MPG1B", "pfet", self.switch_p_w, self.switch_l, 1, "G1B", "GSEL1", "VDD", "VDD"),
            Mos("MNG1B", "nfet", self.switch_n_w, self.switch_l, 1, "G1B", "GSEL1", "VSS", "VSS"),
            Mos("MNT1G", "nfet", self.switch_n_w, self.switch_l, 1, "VREF", "GSEL1", "DV125", "VSS"),
            Mos("MPT1G", "pfet", self.switch_p_w, self.switch_l, 1, "VREF", "G1B", "DV125", "VDD"),
            Mos("MNT200M", "nfet", self.switch_n_w, self.switch_l, 1, "VREF", "G1B", "IDV", "VSS"),
            Mos("MPT200M", "pfet", self.switch_p_w, self.switch_l, 1, "VREF", "GSEL1", "IDV", "VDD"),

            # servo: pair in its own p-well on SCS, mirrors to VBC
            *fingered("MSA", "nfet", self.pair_w, self.pair_l, self.pair_fingers, "SA", "IREF_PR", "SCS", "SCS"),
            *fingered("MSB", "nfet", self.pair_w, self.pair_l, self.pair_fingers, "SB", "VREF", "SCS", "SCS"),
            Mos("MST", "nfet", self.tail_w, self.tail_l, 1, "SCS", "VBN", "VSS", "VSS"),
            Mos("MLA", "pfet", self.load_w, self.load_l, 1, "SA", "SA", "VDD", "VDD"),
            Mos("MOA", "pfet", self.load_w, self.load_l, 1, "VBC", "SA", "VDD", "VDD"),
            Mos("MLB", "pfet", self.load_w, self.load_l, 1, "SB", "SB", "VDD", "VDD"),
            Mos("MOB", "pfet", self.load_w, self.load_l, 1, "NM", "SB", "VDD", "VDD"),
            Mos("MNM", "nfet", self.load_w, self.load_l, 1, "NM", "NM", "VSS", "VSS"),
            Mos("MNO", "nfet", self.load_w, self.load_l, 1, "VBC", "NM", "VSS", "VSS"),
        ]
        return found

    def string(self):
        """Nets of the dV string from VCLAMP up, one a unit boundary."""
        nets = ["VCLAMP"] + [f"DS{k}" for k in range(1, self.units)] + ["IDV"]
        nets[self.tap_1g] = "DV125"
        return nets

    def subckt(self, kit):
        cell = Subckt(self.name, list(self.ports))
        replica = {"A": "IREF_PR", "B": "VCLAMP", "VBC": "VBC", "VDD": "VDD", "VSS": "VSS"}
        string = self.string()
        instances = [(f"REP{k + 1}", "replica", replica) for k in range(self.replicas)]
        instances += [(f"RDV{k + 1}", "unit", {"A": string[k + 1], "B": string[k], "VSS": "VSS"}) for k in range(self.units)]
        instances.append(("CHOLD", "hold", {"T": "VBC", "B": "VSS"}))
        place(self, cell, kit, instances)
        for mos in self.devices():
            mos.line(cell, kit)
        return cell
