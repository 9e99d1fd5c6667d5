# ---------------------------------------------------------------------------
# primitives/diff_pair.py: common-centroid nfet input pair
# ---------------------------------------------------------------------------
import dataclasses

from ..geometry.drawing import Drawing
from ..geometry.mos import check_size
from .guarded import Primitive
from .centroid import Finger, Row, pair_orders, row_columns
from .matched import finger_devices, ringed

DEVICES = {"A": "MA", "B": "MB"}
DRAINS = {"MA": "DA", "MB": "DB"}
GATES = {"MA": "GA", "MB": "GB"}


@dataclasses.dataclass(frozen=True)
class DiffPair(Primitive):
    """Two nfets MA and MB on a common source CS, ABBA along each row and BAAB on every other row.

    Every row has a dummy gate on DUM at each end. With isolated set, the pair sits
    in a p-well tied to CS over a deep n-well whose ring is on VDD; otherwise its
    body is the substrate, VSS.
    """

    w: float = 60.0
    l: float = 2.0
    fingers: int = 4
    rows: int = 2
    isolated: bool = True
    name: str = "diff_pair"

    @property
    def ports(self):
        return ("DA", "DB", "GA", "GB", "CS", "DUM", *(("VDD",) if self.isolated else ()), "VSS")

    @property
    def body(self):
        return "CS" if self.isolated else "VSS"

    def finger(self):
        return round(self.w / self.fingers, 6)

    def plan(self):
        """The rows, bottom up, and where each row's gate heads sit."""
        rows, heads = [], []
        for index, order in enumerate(pair_orders(self.fingers, self.rows)):
            devices = [DEVICES[letter] for letter in order]
            columns = row_columns(devices, "drain", DRAINS, "CS")
            gates = [Finger(None, "DUM", 0, index)]
            gates += [Finger(device, GATES[device], k + 1, index) for k, device in enumerate(devices)]
            gates.append(Finger(None, "DUM", len(devices) + 1, index))
            rows.append(Row(tuple(gates), columns))
            # The dummies' heads go to the side whose strap stops short of the row's ends.
            heads.append({"GA": ("below", 1), "GB": ("above", 1), "DUM": ("above" if devices[0] == "MA" else "below", 2)})
        return rows, heads

    def devices(self):
        rows, _ = self.plan()
        return finger_devices(rows, "nfet", self.finger(), self.l, self.body, DRAINS)

    def guards(self):
        if self.isolated:
            return [("rows", "ptap", "CS"), ("well", "ntap", "VDD"), ("cell", "ptap", "VSS")]
        return [("rows", "ptap", "VSS")]

    def draw(self, kit):
        check_size(kit, self.w, self.l, self.fingers)
        top = Drawing(kit, self.name)
        rows, heads = self.plan()
        guards = ringed(top, "nfet", self.finger(), self.l, rows, heads, "over", ("ptap", self.body),
                        "VDD" if self.isolated else None)
        return top, guards
