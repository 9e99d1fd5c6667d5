# ---------------------------------------------------------------------------
# extract/chain_floor.py: chain gate floor and the input range it leaves
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

from .chain_caps import figures

# Gain and VCLAMP labels of the chain bench, with their words.
GAINS = {"200m": "200 MV/A", "1g": "1 GV/A"}
VCLAMPS = {"v1p0": "1.0 V", "v1p65": "1.65 V", "v2p3": "2.3 V"}

# Sweep file side: the direction of the input current and its sign in i(VAMM).
SIDES = {"down": ("in", "into IN", -1.0), "up": ("out", "out of IN", 1.0)}

# The sinks need this many thermal voltages across them.
FLOOR_UT = 4

# The rest point of a sweep and the bench's operating point must agree this well.
REST_TOLERANCE = 1e-3

# A sweep point this close to FB = VCLAMP is the rest point.
REST_STEP = 1e-6

# A thermal voltage outside this range means the temperature was not read.
UT_RANGE = (15.0, 35.0)

GATES = 8


class FloorError(ValueError):
    pass


# ---- inputs -------------------------------------------------------------------

def logged(found, name):
    if name not in found:
        raise FloorError(f"the run log holds no {name} line")
    value = found[name]
    if value is None:
        raise FloorError(f"the run log prints {name} more than once")
    if not math.isfinite(value):
        raise FloorError(f"the run log gives {name} as {value}")
    return value


def thermal_mv(found):
    value = logged(found, "ut_mv")
    if not UT_RANGE[0] < value < UT_RANGE[1]:
        raise FloorError(f"ut_mv = {value:g} lies outside {UT_RANGE[0]:g} mV to {UT_RANGE[1]:g} mV, "
                         "so the run's temperature was not read")
    return value


def sweep(path):
    """The two halves of one wrdata file of FB swept through rest, each from the rest point outward.

    Lines that start with # are notes.

    Returns {side: [(FB - VCLAMP, current into VAMM, lowest gate)]}, side "down"
    for FB below VCLAMP and "up" for FB above it.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines()
                 if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise FloorError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FloorError(f"{path} is not a text file") from None
    columns = 2 + GATES
    if not lines or len(lines[0]) != columns or lines[0][1] != "current":
        raise FloorError(f"{path} does not start with the names of the sweep, the current and {GATES} gates")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise FloorError(f"{path}:{number}: not {columns} numbers")
        rows.append((values[0], values[1], min(values[2:])))
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise FloorError(f"{path} does not sweep FB upward")
    rest = [index for index, row in enumerate(rows) if abs(row[0]) < REST_STEP]
    if len(rest) != 1 or rest[0] in (0, len(rows) - 1):
        raise FloorError(f"{path} does not pass through rest with points on both sides")
    return {"down": rows[rest[0]::-1], "up": rows[rest[0]:]}


# ---- the floor ------------------------------------------------------------------

def reach(rows, floor, held):
    """(FB - VCLAMP, current) where the lowest gate first crosses floor going out from rest, or None.

    held says on which side of the floor the rest point lies. The crossing is
    taken between the last point on that side and the first past it, by linear
    interpolation on the lowest gate.
    """
    for earlier, later in zip(rows, rows[1:]):
        if (later[2] >= floor) != held:
            share = (floor - earlier[2]) / (later[2] - earlier[2])
            return (earlier[0] + share * (later[0] - earlier[0]),
                    earlier[1] + share * (later[1] - earlier[1]))
    return None


def judge(found, sweeps):
    """Figures and lines of the floor at every gain and VCLAMP, and the list of misses.

    found is the run log's figures; sweeps maps (gain, vclamp, side) to sweep rows.
    """
    ut = thermal_mv(found)
    floor = FLOOR_UT * ut * 1e-3
    lines = [f"floor_4ut_mv = {FLOOR_UT * ut:.4f}"]
    misses = []
    for gain, gain_words in GAINS.items():
        for vclamp, vclamp_words in VCLAMPS.items():
            key = f"{gain}_{vclamp}"
            lowest = logged(found, f"gate_min_{key}")
            held = lowest >= floor
            lines.append(f"gate_margin_{key}_mv = {1e3 * (lowest - floor):.4f}")
            if not held:
                misses.append(f"{gain_words} at VCLAMP {vclamp_words} ({1e3 * lowest:.1f} mV)")
            ends = []
            for side, (short, words, sign) in SIDES.items():
                rows = sweeps.get((gain, vclamp, side))
                if not rows:
                    raise FloorError(f"no {side} sweep at {key}")
                if abs(rows[0][2] - lowest) > REST_TOLERANCE:
                    raise FloorError(f"the {side} sweep at {key} starts with its lowest gate at {rows[0][2]:.4g} V, "
                                     f"against {lowest:.4g} V at the operating point")
                crossing = reach(rows, floor, held)
                if crossing is None:
                    lines.append(f"i_4ut_{short}_{key}: not reached {words}, with FB swept to "
                                 f"{rows[-1][0]:+.2f} V from VCLAMP")
                    ends.append(None)
                    continue
                volts, amps = crossing
                current = 1e9 * sign * amps
                lines.append(f"i_4ut_{short}_{key}_na = {current:.5g}")
                lines.append(f"  FB at {volts:+.4f} V from VCLAMP")
                ends.append(f"{current:.4g} nA {words}")
            lines.append(f"range_{key}: " + span(held, ends))
    lines.append(f"floor_misses = {len(misses)}")
    if misses:
        lines.append(f"floor: missed at rest, lowest gate under {FLOOR_UT * ut:.1f} mV, at " + ", ".join(misses))
    else:
        lines.append(f"floor: every lowest gate at rest at or above {FLOOR_UT * ut:.1f} mV")
    return lines, misses


def span(held, ends):
    """The input range in words, from the rest verdict and the currents into and out of IN."""
    into, out = (end if end else "no limit in the sweep" for end in ends)
    if held:
        return f"the floor holds from rest up to {into} and up to {out}"
    reached = [end for end in ends if end]
    if not reached:
        return "the floor is missed at rest and is not reached in either sweep"
    return "the floor is missed at rest and reached only beyond " + " and ".join(reached)


# ---- command line -------------------------------------------------------------

def read_sweeps(folder):
    found = {}
    for gain in GAINS:
        for vclamp in VCLAMPS:
            halves = sweep(Path(folder) / f"floor_{gain}_{vclamp}.txt")
            for side in SIDES:
                found[(gain, vclamp, side)] = halves[side]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="chain gate floor at rest and the input current range it leaves")
    parser.add_argument("--folder", help="the run's folder, with run.log and the floor sweeps (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --folder, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        text = (Path(folder) / "run.log").read_text()
    except OSError as error:
        print(f"error: cannot read the run log: {error.strerror}", file=sys.stderr)
        return 1
    try:
        lines, _ = judge(figures(text), read_sweeps(folder))
    except FloorError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
