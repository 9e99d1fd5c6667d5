# ---------------------------------------------------------------------------
# sizing/gain_draw.py: 1 GV/A gain spread of the pixel and gain bias
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from .mismatch import MismatchError, printed, read_text, spread, valid_samples

NAMES = ("bad_points", "gain_out_err_pct", "gain_in_err_pct", "offset_mv", "dv_mv", "vbc", "div_ratio",
         "r_pixel", "r_replica", "chain_ratio", "rep_i1", "rep_i2", "rep_i3", "rep_i4")
REPLICA = ("rep_i1", "rep_i2", "rep_i3", "rep_i4")

# Split of the 1 GV/A gain's sigma at -40 C, in %.
SPLIT = {"pixel chain": 2.7, "replica": 0.7, "divider": 0.9, "servo": 0.4}
LIMIT_PCT = 10.0


@dataclasses.dataclass(frozen=True)
class Spread:
    """The draw's figures in %: systematic error and sigma of each step, and sigma of each part."""

    mean_out: float
    mean_in: float
    sigma_out: float
    sigma_in: float
    parts: dict
    samples: int
    seeds: tuple

    def worst(self):
        """Systematic error plus 3 sigma, of the worse of the two steps."""
        return max(abs(self.mean_out) + 3 * self.sigma_out, abs(self.mean_in) + 3 * self.sigma_in)


def figures(folder):
    """The figures of one gain_draw run folder, which must hold run.log without an ngspice error."""
    log = Path(folder, "run.log")
    text = read_text(log)
    error = re.search(r"^.*\berror\b.*$", text, re.MULTILINE | re.IGNORECASE)
    if error:
        raise MismatchError(f"{log}: the run has an error: {error[0].strip()}")
    values = printed(text, NAMES, str(log))
    if values["bad_points"] != 0:
        raise MismatchError(f"{log}: {values['bad_points']:g} points settled on a false solution")
    positive = ["dv_mv", "div_ratio", "r_pixel", "r_replica", "chain_ratio", *REPLICA]
    if any(values[name] <= 0 for name in positive):
        raise MismatchError(f"{log}: a drop, ratio, resistance or current is not positive")
    seed = re.findall(r"^\.option\s+seed\s*=\s*(\d+)", read_text(Path(folder, "run.sp")), re.MULTILINE)
    return values, (int(seed[0]) if len(seed) == 1 else None)


def parts(runs):
    """Sigma of each part of the gain in %, as sigma of ln.

    The replica's chains are pooled about each sample's own mean, and the replica's share is
    one chain's sigma over the root of their count. The pixel chain is read against the
    replica, so the replica's share is taken out of that ratio's spread.
    """
    squares, freedom = 0.0, 0
    for values in runs:
        logs = [math.log(values[name]) for name in REPLICA]
        mean = sum(logs) / len(logs)
        squares += sum((value - mean) ** 2 for value in logs)
        freedom += len(logs) - 1
    chain = math.sqrt(squares / freedom)
    replica = chain / math.sqrt(len(REPLICA))
    ratio = spread([math.log(values["chain_ratio"]) for values in runs])
    pixel = math.sqrt(max(ratio ** 2 - replica ** 2, 0.0))
    servo = spread([math.log(1 + values["offset_mv"] / values["dv_mv"]) for values in runs])
    reference = spread([math.log(values["dv_mv"]) for values in runs])
    divider = spread([math.log(values["div_ratio"]) for values in runs])
    return {"pixel chain": 100 * pixel, "replica": 100 * replica, "divider": 100 * divider, "servo": 100 * servo,
            "dV string": 100 * reference, "replica chain": 100 * chain}


def draw(folders):
    """The spread of the sample run folders."""
    if len(folders) < 2:
        raise MismatchError(f"a spread needs two samples or more, not {len(folders)}")
    read = [figures(folder) for folder in folders]
    seeds = tuple(seed for _, seed in read)
    if None in seeds or len(set(seeds)) != len(seeds):
        raise MismatchError(f"the samples must each hold one seed of their own, not {seeds}")
    runs = [values for values, _ in read]
    out = [values["gain_out_err_pct"] for values in runs]
    into = [values["gain_in_err_pct"] for values in runs]
    return Spread(sum(out) / len(out), sum(into) / len(into), spread(out), spread(into), parts(runs), len(runs), seeds)


def report(name, found, void):
    lines = [f"{name}: {found.samples} samples, seeds {found.seeds[0]} to {found.seeds[-1]}"]
    lines += [f"  void run {run}: {reason}" for run, reason in void]
    lines += [f"  step out of IN   systematic {found.mean_out:+.3f} %, sigma {found.sigma_out:.3f} %",
              f"  step into IN     systematic {found.mean_in:+.3f} %, sigma {found.sigma_in:.3f} %",
              f"  systematic + 3 sigma {found.worst():.3f} % against {LIMIT_PCT:g} %"
              + ("" if found.worst() <= LIMIT_PCT else f": misses by {found.worst() - LIMIT_PCT:.3f} %"),
              "  part            sigma %   split %"]
    for part, value in found.parts.items():
        split = SPLIT.get(part)
        verdict = "" if split is None else f"{split:9.2f}" + ("" if value <= split else "   over")
        lines.append(f"  {part:<14}{value:9.3f}{verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.sizing.gain_draw",
                                     description="Spread of the 1 GV/A gain from a gain_draw sample folder.")
    parser.add_argument("folder", help="signoff sim --samples output folder of the gain_draw bench (spec/gain_draw)")
    parser.add_argument("--count", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        taken, void = valid_samples(args.folder, args.count, figures)
        found = draw([path for path, _ in taken])
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(args.folder, found, void))
    return 0 if found.worst() <= LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main())
