# ---------------------------------------------------------------------------
# primitives/centroid.py: common-centroid finger orders and their check
# ---------------------------------------------------------------------------
import dataclasses
import math


@dataclasses.dataclass(frozen=True)
class Finger:
    """One gate of a row: its device (or None for a dummy), its gate net and its place in gate pitches."""

    device: str
    net: str
    column: int
    row: int


@dataclasses.dataclass(frozen=True)
class Row:
    """The gates of one diffusion, left to right, and the net of each column between and beside them."""

    fingers: tuple
    columns: tuple


# ---- orders ----------------------------------------------------------------
def pair_orders(fingers, rows):
    """Finger orders of a pair, A and B: ABBA repeated along each row, BAAB on every other row."""
    if rows < 1 or fingers < 1:
        raise ValueError(f"a pair needs at least one row and one finger each, not {rows} rows of {fingers}")
    if fingers % rows or (fingers // rows) % 2:
        raise ValueError(f"{fingers} fingers each over {rows} rows do not make an even count of each device in every row")
    repeats = fingers // rows // 2
    return [("ABBA" if row % 2 == 0 else "BAAB") * repeats for row in range(rows)]


def spread(counts):
    """A sequence holding each name its count of times, each name spread as evenly as the others allow."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    found = []
    for position in range(total):
        # The name furthest behind its even share goes next; ties go to the name listed first.
        behind = {name: count * (position + 1) / total - placed[name] for name, count in counts.items()
                  if placed[name] < count}
        name = max(behind, key=lambda key: (round(behind[key], 9), -list(counts).index(key)))
        placed[name] += 1
        found.append(name)
    return found


def palindrome(units):
    """A symmetric order of units from [(name, count)], so that every name's centroid is the middle.

    At most one name may have an odd count, and it takes the middle.
    """
    names = [name for name, _ in units]
    if len(set(names)) != len(names):
        raise ValueError(f"the units name a device twice: {', '.join(names)}")
    for name, count in units:
        if count < 1:
            raise ValueError(f"{name} needs at least one unit, not {count}")
    odd = [name for name, count in units if count % 2]
    if len(odd) > 1:
        raise ValueError(f"{' and '.join(odd)} have odd unit counts; a common-centroid row holds at most one odd count")
    half = spread({name: count // 2 for name, count in units if count // 2})
    return half + odd + half[::-1]


# ---- columns ---------------------------------------------------------------
def row_columns(devices, first, drains, source):
    """Column nets of a row of gates, with a dummy gate at each end.

    devices holds each active gate's device. Columns alternate drain and source,
    starting with `first` ("drain" or "source") left of the first active gate. A
    drain column between two gates must serve one device. Each dummy sits on the
    net of the column next to it, so that its source and drain are joined.
    """
    if first not in ("drain", "source"):
        raise ValueError(f"the first column is a drain or a source, not {first}")
    count = len(devices)
    nets = []
    for index in range(count + 1):
        is_drain = (index % 2 == 0) == (first == "drain")
        if not is_drain:
            nets.append(source)
            continue
        beside = {devices[k] for k in (index - 1, index) if 0 <= k < count}
        if len(beside) != 1:
            raise ValueError(f"gates {index} and {index + 1} ({' and '.join(sorted(beside))}) share a drain column")
        nets.append(drains[beside.pop()])
    return (nets[0], *nets, nets[-1])


# ---- the check -------------------------------------------------------------
def centroids(fingers):
    """{device: (column, row)} mean place of each device's fingers, dummies left out."""
    places = {}
    for finger in fingers:
        if finger.device is not None:
            places.setdefault(finger.device, []).append((finger.column, finger.row))
    return {device: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for device, spots in places.items()}


def off_centre(fingers, tolerance=1e-9):
    """Sentences for each device whose centroid is not the centroid of the whole, in gate pitches and rows."""
    found = centroids(fingers)
    if not found:
        return ["the placement holds no device fingers"]
    active = [finger for finger in fingers if finger.device is not None]
    middle = (sum(f.column for f in active) / len(active), sum(f.row for f in active) / len(active))
    problems = []
    for device, (x, y) in sorted(found.items()):
        if math.hypot(x - middle[0], y - middle[1]) > tolerance:
            problems.append(f"{device} has its centroid at column {x:g}, row {y:g}, not at {middle[0]:g}, {middle[1]:g}")
    return problems


def dummy_ends(rows, dummy_net):
    """Sentences for each row that lacks a dummy gate on dummy_net at either end, or holds one inside."""
    problems = []
    for index, row in enumerate(rows):
        fingers = row.fingers
        for end, finger in (("left", fingers[0]), ("right", fingers[-1])):
            if finger.device is not None or finger.net != dummy_net:
                problems.append(f"row {index} has no dummy on {dummy_net} at its {end} end")
        inside = [finger for finger in fingers[1:-1] if finger.device is None]
        if inside:
            problems.append(f"row {index} holds {len(inside)} dummy gates between its devices")
    return problems
