# ---------------------------------------------------------------------------
# primitives/mim_array.py: common-centroid MIM array in a dummy ring
# ---------------------------------------------------------------------------
import dataclasses
import math

from ..geometry.drawing import Box, Drawing, snap, snap_up
from ..geometry.mim import (STUB_HEIGHT, bottom_channel, bottom_track_left, draw_unit, plate_edge, plate_vias,
                            sizes, strip_vias, top_channel)
from ..netlist import Subckt


# ---- arrangement -----------------------------------------------------------
def grid_shape(total, odd):
    """Rows and columns for the units: fewest spare places, then the squarest, then the fewest rows.

    A cap with an odd count takes the centre place, so both sides are then odd.
    """
    best = None
    for rows in range(1, total + 1):
        if odd and rows % 2 == 0:
            continue
        columns = math.ceil(total / rows)
        if odd and columns % 2 == 0:
            columns += 1
        key = (rows * columns - total, abs(columns - rows), rows)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def arrange(caps):
    """The inner grid, bottom row first: a cap name at each place, None at a spare place.

    Places are filled from the centre outwards in pairs mirrored through the centre, so the
    units of every cap share the array's centre. Each pair goes to the cap with the largest
    share of its units still to place.
    """
    total = sum(count for _, count in caps)
    odd = [name for name, count in caps if count % 2]
    rows, columns = grid_shape(total, bool(odd))
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    places = sorted(((row, column) for row in range(rows) for column in range(columns)),
                    key=lambda place: ((place[0] - middle[0]) ** 2 + (place[1] - middle[1]) ** 2, place))

    grid = [[None] * columns for _ in range(rows)]
    done = set()
    left = dict(caps)
    for row, column in places:
        if (row, column) in done:
            continue
        mirror = (rows - 1 - row, columns - 1 - column)
        done |= {(row, column), mirror}
        if mirror == (row, column):
            if odd:
                grid[row][column] = odd[0]
                left[odd[0]] -= 1
            continue
        waiting = [name for name, count in caps if left[name] >= 2]
        if not waiting:
            continue
        name = max(waiting, key=lambda name: left[name] / dict(caps)[name])
        grid[row][column] = grid[mirror[0]][mirror[1]] = name
        left[name] -= 2
    return grid


def runs(nets):
    """Runs of equal nets up a column: [(net, [rows])], lowest first."""
    found = []
    for row, net in enumerate(nets):
        if found and found[-1][0] == net and found[-1][1][-1] == row - 1:
            found[-1][1].append(row)
        else:
            found.append((net, [row]))
    return found


# ---- primitive -------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class MimArray:
    """Unit MIM capacitors in a common-centroid grid with one ring of dummy units round it.

    caps holds (name, unit count) pairs. Every cap has ports <name>T (top plate, capm) and
    <name>B (bottom plate, met3). Dummy units have both plates on the rail named by
    dummy_rail, which is the last port.
    """

    unit_w: float = 4.0
    unit_l: float = 4.0
    caps: tuple = (("C1", 4), ("C2", 4))
    dummy_rail: str = "VSS"
    name: str = "mim_array"

    def __post_init__(self):
        if not self.caps:
            raise ValueError(f"{self.name}: no caps given")
        rail = self.dummy_rail
        if not isinstance(rail, str) or not rail.isidentifier():
            raise ValueError(f"{self.name}: dummy rail {rail!r} is not a plain net name")
        names = [name for name, _ in self.caps]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: cap names repeat in {names}")
        for name, count in self.caps:
            if not isinstance(name, str) or not name.isidentifier() or rail in (name, f"{name}T", f"{name}B"):
                raise ValueError(f"{self.name}: cap name {name!r} is not a plain name apart from the dummy rail {rail}")
            if not isinstance(count, int) or count < 1:
                raise ValueError(f"{self.name}: cap {name} needs a unit count of at least 1, not {count!r}")
        odd = [name for name, count in self.caps if count % 2]
        if len(odd) > 1:
            raise ValueError(f"{self.name}: caps {', '.join(odd)} have odd unit counts; only one cap can take "
                             f"the centre place, so these cannot be placed common-centroid")

    @property
    def ports(self):
        nets = [net for name, _ in self.caps for net in (f"{name}T", f"{name}B")]
        return tuple(nets + [self.dummy_rail])

    def check(self, kit):
        """The kit's model name of the units; raises ValueError on a unit the kit cannot make."""
        model = getattr(kit, "MODELS", {}).get("mim")
        if model is None:
            raise ValueError(f"{self.name}: the kit {kit.NAME} names no MIM capacitor")
        smallest = kit.RULES["capm.1"]
        for label, value in (("unit_w", self.unit_w), ("unit_l", self.unit_l)):
            if round(value, 6) < smallest:
                raise ValueError(f"{self.name}: {label} of {value} um is below the minimum capm width of {smallest} um (capm.1)")
            if abs(snap(value, kit.GRID) - value) > 1e-9:
                raise ValueError(f"{self.name}: {label} of {value} um is off the {kit.GRID} um grid")
        return model

    def grid(self):
        """Every unit, bottom row first: a cap name, or None for a dummy."""
        inner = arrange(self.caps)
        columns = len(inner[0]) + 2
        ring = [None] * columns
        return [ring] + [[None] + row + [None] for row in inner] + [list(ring)]

    def dummies(self):
        return sum(row.count(None) for row in self.grid())

    def guards(self):
        return []

    # ---- netlist ---------------------------------------------------------------
    def subckt(self, kit):
        model = self.check(kit)
        size = dict(W=float(self.unit_w), L=float(self.unit_l))
        cell = Subckt(self.name, list(self.ports))
        for name, count in self.caps:
            for index in range(1, count + 1):
                cell.device(f"{name}_{index}", model, [f"{name}T", f"{name}B"], **size)
        for index in range(1, self.dummies() + 1):
            cell.device(f"{self.dummy_rail}_{index}", model, [self.dummy_rail, self.dummy_rail], **size)
        return cell

    # ---- layout ----------------------------------------------------------------
    def draw(self, kit):
        self.check(kit)
        size = sizes(kit)
        top = Drawing(kit, self.name)
        grid = self.grid()
        rows, columns = len(grid), len(grid[0])

        def top_net(name):
            return f"{name}T" if name else self.dummy_rail

        def bottom_net(name):
            return f"{name}B" if name else self.dummy_rail

        # A met4 band joins the top row of dummies, so a run that is only the top row needs no track.
        top_runs = []
        for column in range(columns):
            found = runs([top_net(grid[row][column]) for row in range(rows)])
            top_runs.append([run for run in found if run[1] != [rows - 1]])
        bottom_nets = []
        for column in range(columns):
            nets = [bottom_net(grid[row][column]) for row in range(rows)]
            bottom_nets.append(list(dict.fromkeys(nets)))

        gap = max([size.plate_gap]
                  + [top_channel(size, len(found)) for found in top_runs]
                  + [bottom_channel(kit, size, len(nets)) for nets in bottom_nets])
        pitch_x = round(self.unit_w + snap_up(gap, kit.GRID), 6)
        pitch_y = round(self.unit_l + size.plate_gap, 6)
        stub = min(STUB_HEIGHT, self.unit_l)

        def capm_box(row, column):
            left, bottom = column * pitch_x, row * pitch_y
            return Box(round(left, 6), round(bottom, 6), round(left + self.unit_w, 6), round(bottom + self.unit_l, 6))

        def stub_range(row):
            middle = row * pitch_y + self.unit_l / 2
            return middle - stub / 2, middle + stub / 2

        # edge strips, one a net, outwards from the array; drawn once the tracks give their length
        order = list(self.ports)
        strips = {}
        for index, net in enumerate(order):
            upper = round(-size.keepout - index * (size.strip + size.strip_space), 6)
            strips[net] = Box(-size.enclosure, round(upper - size.strip, 6), pitch_x, upper)

        # units and their tracks, column by column
        tracks = []
        for column in range(columns):
            capm_right = capm_box(0, column).right
            plate_right = plate_edge(kit, size, capm_right, len(bottom_nets[column]))

            bottom_tracks = {}
            for index, net in enumerate(bottom_nets[column]):
                left = bottom_track_left(kit, size, capm_right, index)
                highest = max(row for row in range(rows) if bottom_net(grid[row][column]) == net)
                upper = capm_box(highest, column).top + size.enclosure
                bottom_tracks[net] = top.rect("met2", Box(left, strips[net].bottom, left + size.bottom_track, upper))
                tracks.append(("met2", net, bottom_tracks[net]))

            for index, (net, members) in enumerate(top_runs[column]):
                left = round(capm_right + size.top_space + index * size.top_pitch, 6)
                track = top.rect("met4", Box(left, strips[net].bottom, left + size.top_track, stub_range(members[-1])[1]))
                tracks.append(("met4", net, track))
                for row in members:
                    low, high = stub_range(row)
                    top.rect("met4", Box(capm_box(row, column).center[0], low, track.right, high))

            for row in range(rows):
                plate, _ = draw_unit(top, capm_box(row, column), plate_right)
                plate_vias(top, bottom_tracks[bottom_net(grid[row][column])], plate)

        low, high = stub_range(rows - 1)
        for column in range(columns - 1):
            top.rect("met4", Box(capm_box(rows - 1, column).right, low, capm_box(rows - 1, column + 1).left, high))

        # tracks down to their strips
        right = max(track.right for _, _, track in tracks)
        for net, strip in strips.items():
            strips[net] = top.rect("met3", Box(strip.left, strip.bottom, right, strip.top))
        for layer, net, track in tracks:
            strip_vias(top, track, strips[net], layer)
        for net, strip in strips.items():
            top.label("met3", net, strip.left + size.strip / 2, (strip.bottom + strip.top) / 2)
        return top, []
