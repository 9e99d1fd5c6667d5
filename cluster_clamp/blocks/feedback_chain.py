# ---------------------------------------------------------------------------
# blocks/feedback_chain.py: the pixel's switched feedback network
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Drawing
from ..netlist import Subckt
from .assembly import assemble, import_part, part_net
from .parts import part_of, place

# Instance name, part field, and the block's nets on the part's ports.
INSTANCES = [
    ("SW",     "switches", {"FB": "FB", "R2M": "R2M", "CHA": "CHA", "DTOP": "DTOP", "TAP": "TAP",
                            "GSEL1": "GSEL1", "GSEL0": "GSEL0", "VDD": "VDD", "VSS": "VSS"}),
    ("RFB",    "r2m",      {"A": "R2M", "B": "IN", "VSS": "VSS"}),
    ("CF2M",   "cf_2m",    {"T": "IN", "B": "R2M"}),
    ("CH",     "chain",    {"A": "CHA", "B": "IN", "VBC": "VBC", "VDD": "VDD", "VSS": "VSS"}),
    ("CF200M", "cf_200m", {"T": "IN", "B": "CHA"}),
    ("DIV",    "divider",  {"TOP": "DTOP", "TAP": "TAP", "BOT": "VCLAMP", "VSS": "VSS"}),
    ("CF1G",   "cf_1g",    {"T": "IN", "B": "DTOP"}),
]

# Parts above the channel; the rest go below it, in the order of INSTANCES.
UPPER = ("CH",)

# Part field: the primitive its cell must be.
PARTS = {
    "switches": "gain_switch",
    "r2m":      "poly_resistor",
    "cf_2m":    "mim_cap",
    "chain":    "pseudo_resistor_chain",
    "cf_200m":  "mim_cap",
    "divider":  "poly_divider",
    "cf_1g":    "mim_cap",
}


@dataclasses.dataclass(frozen=True)
class FeedbackChain:
    """The feedback network from FB to IN: 2 MOhm poly, chain, divider, Cf of each gain and the switches.

    Each field names a cell of the description; read() resolves them into parts.
    """

    switches: str = "gain_switch"
    r2m: str = "poly_resistor_2m"
    cf_2m: str = "mim_cap_1p5"
    chain: str = "pseudo_resistor_chain"
    cf_200m: str = "mim_cap_40f"
    divider: str = "poly_divider"
    cf_1g: str = "mim_cap_40f"
    name: str = "feedback_chain"
    ports = ("FB", "IN", "VCLAMP", "VBC", "VDD", "VSS", "GSEL1", "GSEL0")
    parts: dict = dataclasses.field(default=None, compare=False, repr=False)
    PARTS = PARTS

    def part(self, field):
        return part_of(self, field)

    def subckt(self, kit):
        cell = Subckt(self.name, list(self.ports))
        place(self, cell, kit, INSTANCES)
        return cell

    def guards(self):
        found = []
        for instance, field, nets in INSTANCES:
            part = self.part(field)
            for what, kind, net in part.guards():
                found.append((f"{instance} {what}", kind, part_net(instance, part, nets, net)))
        return found

    def draw(self, kit):
        top = Drawing(kit, self.name)
        upper, lower = [], []
        for instance, field, nets in INSTANCES:
            row = "upper" if instance in UPPER else "lower"
            placed = import_part(top, instance, self.part(field), nets, row)
            (upper if row == "upper" else lower).append(placed)
        tracks, guards = assemble(top, upper, lower)
        for net, track in tracks.items():
            top.label("met2", net, track.left + 0.16, (track.bottom + track.top) / 2)
        missing = set(self.ports) - set(tracks)
        if missing:
            raise ValueError(f"{self.name}: no track carries the ports {sorted(missing)}")
        return top, guards
