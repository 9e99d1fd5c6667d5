# ---------------------------------------------------------------------------
# sizing/fit.py: EKV parameters fitted to the kit's 5 V devices
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares, nnls

from . import ekv, spice

# Sweep set-up, in um and volts
WIDTH = 4.0
LENGTHS = {"sky130": (0.5, 1.0, 2.0, 3.0, 5.0), "sg13g2": (0.45, 1.0, 2.0, 3.0, 5.0)}
VDS = 1.65
VDS_LINEAR = 0.05
VGS_TOP = 3.3
VGS_STEP = 0.01
NOISE_LENGTH = 2.0
NOISE_IC = 1.0
CAP_LENGTHS = (1.0, 5.0)

# Fit window: above the gmin floor, and between these inversion coefficients
FLOOR_MARGIN = 50.0
IC_BOTTOM = 0.01
IC_TOP = 30.0


class Failed(RuntimeError):
    pass


# ===========================================================================
# Sweeps
# ===========================================================================
def sweep(sim, role, process, temp, lengths, folder):
    """Id, gm and gds against |Vgs| at |Vds| = VDS for each length, and Id at VDS_LINEAR."""
    sign = 1 if role == "nfet" else -1
    body = ["vg g 0 0", f"vd d 0 {sign * VDS:g}"]
    vectors = []
    for index, l in enumerate(lengths):
        name = f"m{index}"
        body += [f"vm{index} d d{index} 0", sim.instance(name, role, f"d{index}", "g", "0", "0", WIDTH, l)]
        vectors += [f"i(vm{index})", sim.operating(name, role, "gm"), sim.operating(name, role, "gds")]
    control = ["save all", *[f"save {vector}" for vector in vectors if vector.startswith("@")],
               f"dc vg 0 {sign * VGS_TOP:g} {sign * VGS_STEP:g}", "wrdata sweep.txt " + " ".join(vectors),
               f"alter vd dc = {sign * VDS_LINEAR:g}", f"dc vg 0 {sign * VGS_TOP:g} {sign * VGS_STEP:g}",
               "wrdata linear.txt " + " ".join(vectors[0::3])]
    spice.run(sim, folder, f"EKV sweep of {role} at {process}, {temp:g} C", process, temp, body, control)
    table = spice.columns(Path(folder, "sweep.txt"), vectors)
    linear = spice.columns(Path(folder, "linear.txt"), vectors[0::3])
    count = len(table[vectors[0]])
    vgs = numpy.arange(count) * VGS_STEP
    curves = []
    for index in range(len(lengths)):
        current, gm, gds = (numpy.abs(numpy.array(table[vector])) for vector in vectors[3 * index:3 * index + 3])
        low = numpy.abs(numpy.array(linear[vectors[3 * index]]))
        if len(low) != count:
            raise Failed(f"{folder}: the sweep at {VDS_LINEAR:g} V has {len(low)} points, not {count}")
        curves.append((vgs, current, gm, gds, low))
    return curves


def noise_and_caps(sim, role, process, temp, vgs, folder):
    """Gate-referred noise density against frequency at one bias, cgg of two lengths fully on, and the source overlap."""
    sign = 1 if role == "nfet" else -1
    body = [f"vg g 0 {sign * vgs:.6f} ac 1", f"vd d 0 {sign * VDS:g}", "lchoke d dn 1e6",
            sim.instance("mn", role, "dn", "g", "0", "0", WIDTH, NOISE_LENGTH),
            f"vgc gc 0 {sign * VGS_TOP:g}"]
    for index, l in enumerate(CAP_LENGTHS):
        body.append(sim.instance(f"mc{index}", role, "0", "gc", "0", "0", WIDTH, l))
    control = ["op", *[f"print {sim.operating(f'mc{index}', role, 'cgg')}" for index in range(len(CAP_LENGTHS))],
               f"print {sim.operating('mn', role, 'overlap')}",
               "noise v(dn) vg dec 5 1 1e6", "setplot noise1", "wrdata noise.txt inoise_spectrum"]
    text = spice.run(sim, folder, f"EKV noise and capacitance of {role} at {process}, {temp:g} C", process, temp, body, control)
    cgg = []
    for index in range(len(CAP_LENGTHS)):
        vector = sim.operating(f"mc{index}", role, "cgg")
        cgg.append(abs(spice.printed(text, vector, str(folder))))
    overlap = abs(spice.printed(text, sim.operating("mn", role, "overlap"), str(folder)))
    rows = [line.split() for line in Path(folder, "noise.txt").read_text().splitlines() if line.strip()]
    try:
        frequency = numpy.array([float(row[0]) for row in rows])
        density = numpy.array([float(row[1]) ** 2 for row in rows])
    except (ValueError, IndexError):
        raise Failed(f"{folder}/noise.txt is not a table of numbers") from None
    return frequency, density, cgg, overlap


# ===========================================================================
# Fits
# ===========================================================================
def model_current(vgs, n, vth, i0, iccrit, ut, ratio):
    x = (vgs - vth) / (2 * n * ut)
    soft = numpy.logaddexp(0, x)
    f = soft * soft
    ic = 2 * iccrit * (numpy.sqrt(1 + f / iccrit) - 1)
    return i0 * ratio * ic, ic, f


def model_gm_over_id(ic, f, n, ut, iccrit):
    root = numpy.sqrt(f)
    return root * (-numpy.expm1(-root)) / (n * ut * ic * numpy.sqrt(1 + f / iccrit))


def window(curve, l):
    """Points above the gmin floor of the sweep."""
    vgs, current, gm, gds, _ = curve
    floor = FLOOR_MARGIN * max(current[0], 1e-15)
    keep = (current > floor) & (gm > 0)
    if keep.sum() < 20:
        raise Failed(f"L = {l:g} um: only {int(keep.sum())} points of the sweep lie above the leakage floor")
    return keep


def fit_length(curve, ut, l, iccrit=None):
    """n0, Vth, I0 and ICcrit (fixed when given) of one length, and the rms errors in the window."""
    vgs, current, gm, gds, _ = curve
    ratio = WIDTH / l
    keep = window(curve, l)
    gm_id = gm / current
    peak = int(numpy.argmax(numpy.where(keep, gm_id, 0)))
    n_start = 1 / (ut * gm_id[peak])
    # gm/Id falls to 0.618 of its weak-inversion value at IC = 1, which sets the start and the window.
    below = numpy.nonzero(keep & (gm_id < 0.618 * gm_id[peak]) & (numpy.arange(len(vgs)) > peak))[0]
    if not len(below):
        raise Failed(f"L = {l:g} um: the sweep never leaves weak inversion")
    at = below[0]
    i0 = current[at] / ratio
    start = [n_start, vgs[at] - 1.083 * n_start * ut, math.log(i0), math.log(100.0)]
    low = [0.8, -1.0, math.log(i0) - 3, math.log(0.5)]
    high = [4.0, 3.0, math.log(i0) + 3, math.log(1e6)]

    def residuals(parameters, points):
        n, vth, log_i0 = parameters[:3]
        crit = iccrit if iccrit is not None else math.exp(parameters[3])
        model, ic, f = model_current(vgs[points], n, vth, math.exp(log_i0), crit, ut, ratio)
        return numpy.concatenate([numpy.log(model / current[points]),
                                  numpy.log(model_gm_over_id(ic, f, n, ut, crit) / gm_id[points])])

    count = 4 if iccrit is None else 3
    free = numpy.array(start[:count])
    for _ in range(3):
        inversion = current / (i0 * ratio)
        points = keep & (inversion >= IC_BOTTOM) & (inversion <= IC_TOP)
        if points.sum() < 20:
            raise Failed(f"L = {l:g} um: only {int(points.sum())} points lie in the fit window")
        solved = least_squares(residuals, free, args=(points,), bounds=(low[:count], high[:count]), max_nfev=4000)
        if not solved.success:
            raise Failed(f"L = {l:g} um: the fit did not converge ({solved.message})")
        free = solved.x
        i0 = math.exp(free[2])
    n, vth = free[0], free[1]
    crit = iccrit if iccrit is not None else math.exp(free[3])
    error = residuals(free, points)
    half = len(error) // 2
    rms = lambda part: 100 * math.sqrt(numpy.mean(numpy.expm1(part) ** 2))
    return dict(n0=n, vth=vth, i0=i0, iccrit=crit, id_rms_pct=rms(error[:half]), gm_id_rms_pct=rms(error[half:]))


def early_voltage(curve, i0, l):
    """VAL (V/um) at IC = 1, from gds = Id / (L VAL)."""
    vgs, current, gm, gds, _ = curve
    target = i0 * WIDTH / l
    order = numpy.argsort(current)
    at_gds = numpy.interp(math.log(target), numpy.log(current[order]), gds[order])
    return target / (l * at_gds)


def linear_threshold(curve, ut, l, fit):
    """Vth at |Vds| = VDS_LINEAR, from Id = I0 (W/L) (F(xf) - F(xr)) up to IC = 1 with n0 and I0 held."""
    vgs, _, _, _, low = curve
    ratio = WIDTH / l
    n, i0 = fit["n0"], fit["i0"]
    floor = FLOOR_MARGIN * max(low[0], 1e-15)
    points = (low > floor) & (low / (i0 * ratio) <= 1.0)
    if points.sum() < 10:
        raise Failed(f"L = {l:g} um: only {int(points.sum())} points of the sweep at {VDS_LINEAR:g} V lie in the window")

    def model(vth):
        forward = (vgs[points] - vth) / (2 * n * ut)
        reverse = forward - VDS_LINEAR / (2 * ut)
        return i0 * ratio * (numpy.logaddexp(0, forward) ** 2 - numpy.logaddexp(0, reverse) ** 2)

    solved = least_squares(lambda parameters: numpy.log(model(parameters[0]) / low[points]), [fit["vth"]],
                           bounds=([fit["vth"] - 1.0], [fit["vth"] + 1.0]))
    return float(solved.x[0])


def strong_inversion(curve, ut, l, fit):
    """ICcrit of one length from the whole sweep above IC = 1, with n0, Vth and I0 held."""
    vgs, current, gm, gds, _ = curve
    ratio = WIDTH / l
    points = window(curve, l) & (current / (fit["i0"] * ratio) >= 1.0)
    if points.sum() < 20:
        raise Failed(f"L = {l:g} um: only {int(points.sum())} points lie above IC = 1")

    def residuals(parameters):
        model, ic, f = model_current(vgs[points], fit["n0"], fit["vth"], fit["i0"], math.exp(parameters[0]), ut, ratio)
        return numpy.log(model / current[points])

    solved = least_squares(residuals, [math.log(100.0)], bounds=([math.log(0.5)], [math.log(1e8)]), max_nfev=2000)
    return math.exp(solved.x[0])


def velocity(lengths, fits, crits, ut):
    """theta (1/V) and Ecrit (V/um) from theta + 1/(L Ecrit) = 1/(4 n0 UT sqrt(ICcrit)) at each length, both kept positive."""
    inverse = numpy.array([1 / l for l in lengths])
    slope = numpy.array([1 / (4 * fit["n0"] * ut * math.sqrt(crit)) for fit, crit in zip(fits, crits)])
    matrix = numpy.vstack([numpy.ones_like(inverse), inverse]).T
    (theta, reciprocal), _ = nnls(matrix, slope)
    if theta <= 0 and reciprocal <= 0:
        raise Failed(f"strong inversion: no mobility reduction or velocity saturation fits ({', '.join(f'{crit:.3g}' for crit in crits)})")
    # Where ICcrit does not fall with L, no velocity saturation shows in the sweep, and Ecrit is written as inf.
    return float(theta), 1 / float(reciprocal) if reciprocal > 0 else math.inf


def flicker(frequency, density, w, l):
    """KF (V2 um2 at 1 Hz) and AF of S = KF / (W L f^AF) + white, fitted on the logarithm."""
    def residuals(parameters):
        log_kf, af, log_white = parameters
        model = numpy.exp(log_kf) / (w * l * frequency ** af) + numpy.exp(log_white)
        return numpy.log(model / density)

    start = [math.log(density[0] * w * l), 1.0, math.log(density[-1])]
    solved = least_squares(residuals, start, method="lm", max_nfev=4000)
    if not solved.success:
        raise Failed(f"flicker fit did not converge ({solved.message})")
    return math.exp(solved.x[0]), float(solved.x[1])


def fit_corner(sim, role, process, temp, folder):
    lengths = LENGTHS[sim.name]
    ut = ekv.thermal_voltage(temp)
    curves = sweep(sim, role, process, temp, lengths, Path(folder, "sweep"))
    free = [fit_length(curve, ut, l) for curve, l in zip(curves, lengths)]
    crits = [strong_inversion(curve, ut, l, fit) for curve, l, fit in zip(curves, lengths, free)]
    theta, ecrit = velocity(lengths, free, crits, ut)
    fits = []
    for curve, l, first in zip(curves, lengths, free):
        crit = ekv.critical_ic(first["n0"], ut, theta, ecrit, l)
        fits.append(fit_length(curve, ut, l, iccrit=crit))
    at_noise = min(range(len(lengths)), key=lambda index: abs(lengths[index] - NOISE_LENGTH))
    fit = fits[at_noise]
    ic_one = ekv.overdrive(NOISE_IC, fit["n0"], ut, ekv.critical_ic(fit["n0"], ut, theta, ecrit, NOISE_LENGTH))
    frequency, density, cgg, overlap = noise_and_caps(sim, role, process, temp, fit["vth"] + ic_one, Path(folder, "noise"))
    kf, af = flicker(frequency, density, WIDTH, NOISE_LENGTH)
    short, long = CAP_LENGTHS
    cox = (cgg[1] - cgg[0]) / (WIDTH * (long - short))
    return dict(
        n0=[fit["n0"] for fit in fits], vth=[fit["vth"] for fit in fits], i0=[fit["i0"] for fit in fits],
        val=[early_voltage(curve, fit["i0"], l) for curve, fit, l in zip(curves, fits, lengths)],
        vth_lin=[linear_threshold(curve, ut, l, fit) for curve, fit, l in zip(curves, fits, lengths)],
        theta=theta, ecrit=ecrit, kf=kf, af=af, cox=cox, cov=overlap / WIDTH,
        id_rms_pct=[fit["id_rms_pct"] for fit in fits], gm_id_rms_pct=[fit["gm_id_rms_pct"] for fit in fits])


# ===========================================================================
# Fit file
# ===========================================================================
def number(value):
    return f"{value:.6g}" if math.isfinite(value) else "inf"


def row(values):
    return "[" + ", ".join(number(value) for value in values) + "]"


def write(kit, results, path, corners):
    sim = spice.simulation(kit)
    lines = [
        f"# models/{kit}_ekv.toml: generated by python3 -m cluster_clamp.sizing.fit --kit {kit}; do not edit.",
        f"# EKV parameters of the 5 V devices, fitted to ngspice sweeps of the kit's models at W = {WIDTH:g} um,",
        f"# |Vds| = {VDS:g} V and the source on the bulk. Units: V, A per square (i0), V/um (val, ecrit), 1/V (theta),",
        f"# V2 um2 at 1 Hz (kf, gate-referred at IC = {NOISE_IC:g} and L = {NOISE_LENGTH:g} um), F/um2 (cox, from the",
        f"# gate capacitance of devices {CAP_LENGTHS[0]:g} and {CAP_LENGTHS[1]:g} um long fully on) and F/um (cov, source overlap).",
        f"# vth_lin is Vth at |Vds| = {VDS_LINEAR:g} V. id_rms_pct and gm_id_rms_pct are the fit's rms errors",
        f"# from IC = {IC_BOTTOM:g} (or the gmin floor) up to IC = {IC_TOP:g}.",
        "",
        f'kit = "{kit}"',
    ]
    for role in ekv.ROLES:
        lines += ["", f"[{role}]", f'model   = "{sim.devices[role]}"', f"lengths = {row(LENGTHS[kit])}"]
        for process, temp in corners:
            values = results[(role, process, temp)]
            lines += ["", f"[{role}.{ekv.corner_key(process, temp)}]"]
            for name in (*ekv.PER_LENGTH, "id_rms_pct", "gm_id_rms_pct"):
                lines.append(f"{name:<13} = {row(values[name])}")
            for name in ekv.PER_CORNER:
                lines.append(f"{name:<13} = {number(values[name])}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def corners_of(text):
    if text is None:
        return [(process, temp) for process in ekv.PROCESSES for temp in ekv.TEMPERATURES]
    found = []
    for word in text.split(","):
        process, _, temp = word.partition(":")
        if process not in ekv.PROCESSES:
            raise Failed(f"corner '{word}': the process is one of {', '.join(ekv.PROCESSES)}")
        try:
            found.append((process, float(temp)))
        except ValueError:
            raise Failed(f"corner '{word}' needs a temperature, as tt:27") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.sizing.fit", description="Fit EKV parameters to a kit's 5 V devices.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", help="fit file (default models/KIT_ekv.toml)")
    parser.add_argument("--work", default=None, help="run folders (default build/KIT/fit)")
    parser.add_argument("--corners", help="PROCESS:TEMP,... (default every process at -40, 27 and 85 C)")
    args = parser.parse_args(argv)
    try:
        sim = spice.simulation(args.kit)
        corners = corners_of(args.corners)
        work = Path(args.work or f"build/{args.kit}/fit")
        results = {}
        for role in ekv.ROLES:
            for process, temp in corners:
                folder = work / f"{role}_{ekv.corner_key(process, temp)}"
                results[(role, process, temp)] = fit_corner(sim, role, process, temp, folder)
                worst = max(results[(role, process, temp)]["id_rms_pct"])
                print(f"{args.kit} {role} {process} {temp:g} C: Id rms error at most {worst:.2f} %")
        write(args.kit, results, args.out or ekv.fit_path(args.kit), corners)
    except (spice.SpiceError, spice.UnknownKit, Failed, ekv.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
