# ---------------------------------------------------------------------------
# sizing/matching.py: mirror tracking and pair offset against Pelgrom
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from .. import description
from ..kits import UnknownKit, load
from .mismatch import MismatchError, agrees, matching, printed, read_text, spread, valid_samples

# Ratio figures of the matching bench: the mirror cell, its output, and the gm/Id of its diode there.
RATIOS = {
    "err_d6_1u_pct":  ("current_mirror_bias", "M6", "gm_id_bias_1u"),
    "err_d5_1u_pct":  ("current_mirror_bias", "M5", "gm_id_bias_1u"),
    "err_d6_10n_pct": ("current_mirror_bias", "M6", "gm_id_bias_10n"),
    "err_d5_10n_pct": ("current_mirror_bias", "M5", "gm_id_bias_10n"),
    "err_d2_3u_pct":  ("current_mirror_load", "M2", "gm_id_load_3u"),
}
# Ratios of two outputs of one mirror: the two ratio figures, the cell, the two outputs, the gm/Id.
OUTPUT_RATIOS = {
    "m5_over_m6_1u": ("err_d5_1u_pct", "err_d6_1u_pct", "current_mirror_bias", "M5", "M6", "gm_id_bias_1u"),
}
PAIR = "diff_pair"
OFFSET = "pair_offset_mv"
GM_IDS = ("gm_id_bias_1u", "gm_id_bias_10n", "gm_id_load_3u")
FIGURES = (*RATIOS, *GM_IDS, OFFSET)
# The bench's VCLAMP, where the op-amp holds M6 and M5 at its drain voltages at rest.
VCLAMP = 1.65
NUMBER = r"-?\d+(?:\.\d+)?"

# Targets: ratio error at the plan's currents over temperature, and the pair's offset sigma.
RATIO_TARGET_PCT = 2.0
TARGETED = ("err_d6_1u_pct", "err_d5_1u_pct", "err_d2_3u_pct")
OFFSET_TARGET_MV = 1.5


class MatchingError(ValueError):
    pass


# ===========================================================================
# Run folders
# ===========================================================================
def run_figures(folder):
    """The bench's figures from one run folder, which must hold run.log without an ngspice error."""
    log = Path(folder, "run.log")
    try:
        text = read_text(log)
        error = re.search(r"^.*\berror\b.*$", text, re.MULTILINE | re.IGNORECASE)
        if error:
            raise MatchingError(f"{log}: the run has an error: {error[0].strip()}")
        values = printed(text, FIGURES, str(log))
    except MismatchError as problem:
        raise MatchingError(str(problem)) from None
    for name in GM_IDS:
        if not values[name] > 0:
            raise MatchingError(f"{log}: {name} is {values[name]:g}, not positive")
    return values


def corner_runs(folder):
    """{(corner, temperature, VCLAMP): figures} of every CORNER_temp_T[_vclamp_V] folder of a signoff sim output folder.

    A folder without a VCLAMP ran at the bench's own, VCLAMP.
    """
    found = {}
    for path in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        named = re.fullmatch(rf"(\w+?)_temp_({NUMBER})(?:_vclamp_({NUMBER}))?", path.name)
        if named and path.is_dir():
            vclamp = VCLAMP if named[3] is None else float(named[3])
            found[(named[1], float(named[2]), vclamp)] = run_figures(path)
    if not found:
        raise MatchingError(f"{folder} holds no CORNER_temp_T run folders")
    return found


def worst(runs, name):
    """(|value|, value, where) of the largest magnitude of a figure over the runs; a tie keeps the first in order."""
    best = None
    for where in sorted(runs):
        value = runs[where][name]
        if best is None or abs(value) > best[0]:
            best = (abs(value), value, where)
    return best


def sample_runs(folder, count):
    """The figures of the first count valid sample folders, in seed order, and the void ones before the last taken."""
    taken, void = valid_samples(folder, count, run_figures, MatchingError)
    return [values for _, values in taken], void


# ===========================================================================
# Pelgrom's law from the kit's matching terms
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Areas:
    """Gate area in um2 of each device the figures compare, and the kit model of each cell."""

    pair: float
    mirrors: dict            # cell: {device: area}
    models: dict             # cell: kit model


def areas(cells, kit):
    for name in (PAIR, *{cell for cell, _, _ in RATIOS.values()}):
        if name not in cells:
            raise MatchingError(f"the description has no cell {name}")
    pair = cells[PAIR]
    mirrors, models = {}, {PAIR: kit.MODELS["nfet"]}
    for name in {cell for cell, _, _ in RATIOS.values()}:
        cell = cells[name]
        mirrors[name] = {device: count * cell.unit_w * cell.l for device, count in cell.units}
        models[name] = kit.MODELS[cell.kind]
    return Areas(pair.w * pair.l, mirrors, models)


def predicted(coefficients, sizes, gm_ids):
    """sigma of the pair's offset (mV) and of ln of each ratio, from sigma Vt = A / sqrt(W L) of each device.

    The kit draws only a threshold step, so the offset is the difference of the two
    thresholds, and a ratio moves by gm/Id of its diode times the difference of the
    diode's and the output's thresholds.
    """
    found = {OFFSET: math.sqrt(2) * coefficients[sizes.models[PAIR]] / math.sqrt(sizes.pair) * 1e3}
    for name, (cell, device, slope) in RATIOS.items():
        coefficient = coefficients[sizes.models[cell]]
        devices = sizes.mirrors[cell]
        diode = next(iter(devices))
        sigma_vt = math.hypot(coefficient / math.sqrt(devices[diode]), coefficient / math.sqrt(devices[device]))
        found[name] = gm_ids[slope] * sigma_vt
    for name, (_, _, cell, first, second, slope) in OUTPUT_RATIOS.items():
        coefficient = coefficients[sizes.models[cell]]
        devices = sizes.mirrors[cell]
        found[name] = gm_ids[slope] * math.hypot(coefficient / math.sqrt(devices[first]), coefficient / math.sqrt(devices[second]))
    return found


def drawn(samples):
    """sigma of the offset (mV) and of ln of each ratio, and of two outputs' ratio, over the samples."""
    found = {OFFSET: spread([values[OFFSET] for values in samples])}
    for name in RATIOS:
        found[name] = spread([math.log(1 + values[name] / 100) for values in samples])
    for name, (first, second, *_) in OUTPUT_RATIOS.items():
        found[name] = spread([math.log((1 + values[first] / 100) / (1 + values[second] / 100)) for values in samples])
    return found


# ===========================================================================
# Reports
# ===========================================================================
def corner_report(runs):
    """The ratio errors of each run and, at each VCLAMP, the worst of each figure against the target.

    Returns the text and whether a targeted figure missed at any VCLAMP.
    """
    names = list(RATIOS)
    lines = ["  ratio error %, outputs held at the op-amp's drain voltages",
             "  VCLAMP V  corner     temp C  " + "  ".join(f"{name[4:-4]:>7}" for name in names)]
    for where in sorted(runs, key=lambda key: (key[2], key[0], key[1])):
        corner, temp, vclamp = where
        lines.append(f"  {vclamp:8.2f}  {corner:<9}  {temp:6.0f}  " + "  ".join(f"{runs[where][name]:7.3f}" for name in names))
    missed = False
    for vclamp in sorted({where[2] for where in runs}):
        some = {where: values for where, values in runs.items() if where[2] == vclamp}
        lines.append(f"  worst at VCLAMP {vclamp:g} V, target {RATIO_TARGET_PCT:g} % for {', '.join(name[4:-4] for name in TARGETED)}")
        for name in names:
            size, value, (corner, temp, _) = worst(some, name)
            verdict = ""
            if name in TARGETED:
                meets = size <= RATIO_TARGET_PCT
                missed |= not meets
                verdict = "meets" if meets else f"misses by {size - RATIO_TARGET_PCT:.3f} %"
            lines.append(f"  {name[4:-4]:<7}  {value:7.3f} % at {corner}, {temp:g} C  {verdict}".rstrip())
    return "\n".join(lines), missed


def draw_report(seen, expected, count, void):
    """The drawn sigma of each figure against Pelgrom's, with chi-square bounds, and the offset target."""
    lines = [f"  {count} samples; sigma drawn against Pelgrom's law from the kit's matching terms",
             "  figure           drawn   predicted  drawn / predicted"]
    failed = False
    for name in (OFFSET, *RATIOS, *OUTPUT_RATIOS):
        unit = "mV" if name == OFFSET else "%"
        scale = 1 if name == OFFSET else 100
        fits = agrees(expected[name], seen[name], count - 1)
        failed |= not fits
        lines.append(f"  {name:<15}  {seen[name] * scale:6.3f}  {expected[name] * scale:9.3f}  {seen[name] / expected[name]:6.3f} {unit}"
                     f"{'' if fits else '  outside the chi-square bounds'}")
    meets = seen[OFFSET] <= OFFSET_TARGET_MV
    failed |= not meets
    lines.append(f"  pair offset sigma {seen[OFFSET]:.3f} mV against {OFFSET_TARGET_MV:g} mV: "
                 f"{'meets' if meets else f'misses by {seen[OFFSET] - OFFSET_TARGET_MV:.3f} mV'}")
    lines += [f"  void {name}: {reason}" for name, reason in void]
    return "\n".join(lines), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.sizing.matching",
                                     description="Mirror ratio errors over corners, and the pair and mirror draw against Pelgrom.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--description", default="designs/clamp.toml")
    parser.add_argument("--corners", help="signoff sim output folder of the matching bench at each corner, temperature and VCLAMP")
    parser.add_argument("--samples", help="signoff sim output folder of the matching bench's sample runs")
    parser.add_argument("--count", type=int, default=30, help="valid samples to take, by seed")
    args = parser.parse_args(argv)
    if not (args.corners or args.samples):
        parser.error("give --corners, --samples or both")
    failed = False
    try:
        kit = load(args.kit)
        if args.corners:
            text, missed = corner_report(corner_runs(args.corners))
            print(text)
            failed |= missed
        if args.samples:
            cells, _ = description.read(args.description)
            samples, void = sample_runs(args.samples, args.count)
            gm_ids = {name: sum(values[name] for values in samples) / len(samples) for name in GM_IDS}
            expected = predicted(matching(args.kit).threshold, areas(cells, kit), gm_ids)
            text, missed = draw_report(drawn(samples), expected, len(samples), void)
            print(text)
            failed |= missed
    except (UnknownKit, MatchingError, MismatchError, description.DescriptionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
