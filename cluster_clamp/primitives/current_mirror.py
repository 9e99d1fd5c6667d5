# ---------------------------------------------------------------------------
# primitives/current_mirror.py: interdigitated mirror of unit fingers
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Drawing
from ..geometry.mos import check_size
from .guarded import Primitive
from .centroid import Finger, Row, palindrome, row_columns
from .matched import finger_devices, ringed

RAILS = {"nfet": "VSS", "pfet": "VDD"}


@dataclasses.dataclass(frozen=True)
class CurrentMirror(Primitive):
    """A diode and its outputs, one row of units in a symmetric order, a dummy gate at each end.

    A unit is two fingers round one drain column, unit_w wide in all. The first of
    units is the diode, with its drain on the gates G; each other device Mx has
    its drain on Dx. With diode false every device is an output and G is fed from
    outside. Sources, bodies and dummies sit on the rail: VSS for nfets, VDD for
    pfets, whose n-well ring has an outer ptap ring on VSS.
    """

    kind: str = "nfet"
    unit_w: float = 4.0
    l: float = 3.0
    units: tuple = (("MB", 1), ("M6", 6), ("M5", 4))
    diode: bool = True
    name: str = "current_mirror"

    def check(self):
        if self.kind not in RAILS:
            raise ValueError(f"{self.name}: kind must be nfet or pfet, not {self.kind!r}")
        if len(self.units) < 2:
            needed = "a diode and at least one output" if self.diode else "at least two outputs"
            raise ValueError(f"{self.name}: a mirror needs {needed}")
        for device, _ in self.units:
            if len(device) < 2 or not device.startswith("M") or not device[1:].isalnum():
                raise ValueError(f"{self.name}: device names start with M and go on in letters or digits, not {device!r}")

    @property
    def rail(self):
        return RAILS[self.kind]

    def drains(self):
        self.check()
        outputs = self.units[1:] if self.diode else self.units
        found = {self.units[0][0]: "G"} if self.diode else {}
        found.update({device: f"D{device[1:]}" for device, _ in outputs})
        if len(set(found.values())) != len(found):
            raise ValueError(f"{self.name}: two devices would share the drain net {sorted(found.values())}")
        return found

    @property
    def ports(self):
        outputs = [net for net in self.drains().values() if net != "G"]
        return ("G", *outputs, self.rail, *(("VSS",) if self.kind == "pfet" else ()))

    def plan(self):
        order = [device for device in palindrome(self.units) for _ in range(2)]
        columns = row_columns(order, "source", self.drains(), self.rail)
        gates = [Finger(None, self.rail, 0, 0)]
        gates += [Finger(device, "G", k + 1, 0) for k, device in enumerate(order)]
        gates.append(Finger(None, self.rail, len(order) + 1, 0))
        return [Row(tuple(gates), columns)], [{"G": ("below", 1), self.rail: ("below", 2)}]

    def devices(self):
        rows, _ = self.plan()
        return finger_devices(rows, self.kind, round(self.unit_w / 2, 6), self.l, self.rail, self.drains())

    def guards(self):
        if self.kind == "pfet":
            return [("rows", "ntap", "VDD"), ("cell", "ptap", "VSS")]
        return [("rows", "ptap", "VSS")]

    def draw(self, kit):
        check_size(kit, self.unit_w, self.l, 2)
        top = Drawing(kit, self.name)
        rows, heads = self.plan()
        body = ("ntap" if self.kind == "pfet" else "ptap", self.rail)
        guards = ringed(top, self.kind, round(self.unit_w / 2, 6), self.l, rows, heads, "above", body)
        return top, guards
