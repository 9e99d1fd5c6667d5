# ---------------------------------------------------------------------------
# sizing/chain_rc.py: RC ladder model of the feedback paths
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

GAINS = ("2m", "200m", "1g")

# On-resistance of one gain-switch transmission gate (2/0.5 um nfet and pfet,
# 5 V devices, VDD 3.3 V) at 1.65 V and tt, from ngspice. It reads 1.7 kOhm at
# 1.0 V and 6.3 kOhm at 2.3 V.
SWITCH = 2.9e3

# 1 GV/A divider of 7 x 100 kOhm over 1 x 100 kOhm
DIVIDER_RATIO    = 8.0
DIVIDER_THEVENIN = 87.5e3

# Electrode and cell
ELECTRODE_RS  = 100e6
ELECTRODE_CEL = 5e-12
ELECTRODE_REL = 1.5e15

# Comparison with a bench
F3DB_TOLERANCE  = 0.05          # relative to the model
PHASE_TOLERANCE = 10.0          # degrees
PHASE_FREQUENCIES = (10e3, 100e3)
BETA_FREQUENCIES  = (10e3, 100e3, 1e6)

# Sweep for the -3 dB point and the peak, in decades either side of the
# path's own RC frequency
SWEEP_DECADES     = 4
POINTS_PER_DECADE = 200


class ModelError(ValueError):
    pass


def number(name, value, zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise ModelError(f"{name} must be {'zero or more' if zero else 'more than zero'}, not {value!r}")
    return float(value)


# ---- two-port matrices -------------------------------------------------------

def constant(value, s):
    return np.full(np.shape(s), value, dtype=complex)


def through(shape):
    matrix = np.zeros(shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1
    matrix[..., 1, 1] = 1
    return matrix


def series(impedance):
    matrix = through(np.shape(impedance))
    matrix[..., 0, 1] = impedance
    return matrix


def shunt(admittance):
    matrix = through(np.shape(admittance))
    matrix[..., 1, 0] = admittance
    return matrix


def bridged(abcd, admittance):
    """ABCD of a reciprocal two-port with an admittance from port 1 to port 2 across it."""
    a, b, d = abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 1]
    y11 = d / b + admittance
    y21 = -1 / b - admittance
    y22 = a / b + admittance
    matrix = np.empty_like(abcd)
    matrix[..., 0, 0] = -y22 / y21
    matrix[..., 0, 1] = -1 / y21
    matrix[..., 1, 0] = -(y11 * y22 - y21 * y21) / y21
    matrix[..., 1, 1] = -y11 / y21
    return matrix


def sinh_over(theta):
    small = np.abs(theta) < 1e-4
    safe = np.where(small, 1.0, theta)
    return np.where(small, 1 + theta * theta / 6, np.sinh(safe) / safe)


def line(s, resistance, ground, across):
    """ABCD of a uniform RC line, its series resistance shunted by a total capacitance across."""
    impedance = resistance / (1 + s * resistance * across)
    theta = np.sqrt(impedance * s * ground)
    matrix = np.empty(np.shape(s) + (2, 2), dtype=complex)
    matrix[..., 0, 0] = np.cosh(theta)
    matrix[..., 0, 1] = impedance * sinh_over(theta)
    matrix[..., 1, 0] = s * ground * sinh_over(theta)
    matrix[..., 1, 1] = np.cosh(theta)
    return matrix


# ---- electrode ---------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Electrode:
    """Series resistance rs to the cell, whose cel is shunted by rel."""

    rs: float = ELECTRODE_RS
    cel: float = ELECTRODE_CEL
    rel: float = ELECTRODE_REL

    def __post_init__(self):
        for field in ("rs", "cel", "rel"):
            number(f"electrode {field}", getattr(self, field), zero=False)

    def admittance(self, s):
        return 1 / (self.rs + self.rel / (1 + s * self.rel * self.cel))


# ---- feedback path -----------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class FeedbackPath:
    """One feedback path from FB to IN with IN held at virtual ground.

    The chain is cells equal sections of r / cells, each shunted by cacross, with
    cground to ground at the cells - 1 inner nodes. cground is either the total,
    shared equally, or one value per inner node from the FB end. cf spans the
    chain and rswitch sits between FB and the chain. With distributed set, the
    same totals are spread along a uniform line.

    With divider set (the ratio k), FB drives the divider through rswitch, and
    the tap drives the chain through a second rswitch. cf then hangs from the
    divider top to IN, and cf_chain spans the chain alone.
    """

    r: float
    cells: int = 8
    cground: object = 0.0
    cacross: float = 0.0
    cf: float = 0.0
    rswitch: float = SWITCH
    distributed: bool = False
    divider: float | None = None
    rdivider: float = DIVIDER_THEVENIN
    cf_chain: float = 0.0

    def __post_init__(self):
        number("r", self.r, zero=False)
        if isinstance(self.cells, bool) or not isinstance(self.cells, int) or self.cells < 1:
            raise ModelError(f"cells must be a whole number of at least 1, not {self.cells!r}")
        for field in ("cacross", "cf", "rswitch", "cf_chain"):
            number(field, getattr(self, field))
        if not isinstance(self.distributed, bool):
            raise ModelError(f"distributed must be true or false, not {self.distributed!r}")

        # ground capacitance
        if isinstance(self.cground, (list, tuple)):
            if self.distributed:
                raise ModelError("a distributed line takes one total cground, not one per node")
            if len(self.cground) != self.cells - 1:
                raise ModelError(f"{self.cells} cells have {self.cells - 1} inner nodes, "
                                 f"but cground lists {len(self.cground)} values")
            nodes = tuple(number(f"cground at node {index + 1}", value) for index, value in enumerate(self.cground))
            object.__setattr__(self, "cground", nodes)
        else:
            total = number("cground", self.cground)
            if total and self.cells == 1 and not self.distributed:
                raise ModelError("one cell has no inner node to carry cground")
            object.__setattr__(self, "cground", total)

        # divider
        if self.divider is None:
            if self.cf_chain:
                raise ModelError("cf_chain spans the chain behind the divider, so it needs a divider")
        else:
            number("divider", self.divider, zero=False)
            number("rdivider", self.rdivider, zero=False)
            if self.divider <= 1:
                raise ModelError(f"the divider ratio must be more than 1, not {self.divider!r}")

    @property
    def nodes(self):
        if isinstance(self.cground, tuple):
            return self.cground
        if self.cells == 1:
            return ()
        return (self.cground / (self.cells - 1),) * (self.cells - 1)

    @property
    def ground_total(self):
        return sum(self.cground) if isinstance(self.cground, tuple) else self.cground

    # network
    def chain(self, s):
        if self.distributed:
            return line(s, self.r, self.ground_total, self.cacross / self.cells)
        section = series((self.r / self.cells) / (1 + s * (self.r / self.cells) * self.cacross))
        matrix = section
        for node in self.nodes:
            matrix = matrix @ shunt(s * node) @ section
        return matrix

    def abcd(self, s):
        s = np.asarray(s, dtype=complex)
        switch = series(constant(self.rswitch, s))
        if self.divider is None:
            return switch @ bridged(self.chain(s), s * self.cf)

        top = self.rdivider * self.divider
        bottom = top / (self.divider - 1)
        tap = series(constant(top, s)) @ shunt(constant(1 / bottom, s))
        chain = bridged(self.chain(s), s * self.cf_chain)
        return switch @ bridged(tap @ switch @ chain, s * self.cf)

    def transimpedance(self, frequency):
        """v(FB) / i(IN) in ohms, complex."""
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            found = -self.abcd(2j * np.pi * np.asarray(frequency, dtype=float))[..., 0, 1]
        if not np.all(np.isfinite(found)):
            raise ModelError(f"the path's matrices overflow below {np.max(frequency):.4g} Hz")
        return found

    def transfer(self, frequency):
        """The transfer admittance Y21, 1 / R of the path at DC."""
        return -1 / self.transimpedance(frequency)

    def dc(self):
        return float(self.transimpedance(0.0).real)

    def phase(self, frequency):
        """Phase of Z(f) against Z(0) in degrees, from -180 to 180."""
        return float(np.degrees(np.angle(self.transimpedance(frequency) / self.dc())))

    def effective_cf(self):
        """The capacitance across the DC resistance that gives the same Y21 to first order in f."""
        frequency = 1e-6 * self.corner()
        return float(self.transfer(frequency).imag / (2 * np.pi * frequency))

    def beta(self, frequency, cin=0.0, electrode=None):
        """v(IN) / v(FB) with the op-amp input open, cin and the electrode from IN to ground."""
        number("cin", cin)
        s = 2j * np.pi * float(frequency)
        load = s * cin + (electrode.admittance(s) if electrode else 0)
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            matrix = self.abcd(s)
            found = complex(1 / (matrix[..., 0, 0] + matrix[..., 0, 1] * load))
        if not np.isfinite(found):
            raise ModelError(f"the path's matrices overflow at {frequency:.4g} Hz")
        return found

    # bandwidth
    def corner(self):
        total = self.cf + self.cacross / self.cells + self.ground_total + self.cf_chain
        if total == 0:
            raise ModelError("the path holds no capacitance, so its transimpedance never rolls off")
        return 1 / (2 * np.pi * abs(self.dc()) * total)

    def sweep(self):
        centre = math.log10(self.corner())
        frequencies = np.logspace(centre - SWEEP_DECADES, centre + SWEEP_DECADES,
                                  2 * SWEEP_DECADES * POINTS_PER_DECADE + 1)
        return frequencies, np.abs(self.transimpedance(frequencies)) / abs(self.dc())

    def f3db(self):
        """The lowest frequency at which |Z| falls to 1/sqrt(2) of |Z(0)|."""
        frequencies, gain = self.sweep()
        target = 1 / math.sqrt(2)
        below = np.flatnonzero(gain < target)
        if not below.size or below[0] == 0:
            raise ModelError(f"the -3 dB point lies outside the sweep of {frequencies[0]:.3g} Hz "
                             f"to {frequencies[-1]:.3g} Hz")
        lower, upper = np.log10(frequencies[below[0] - 1]), np.log10(frequencies[below[0]])
        found = brentq(lambda exponent: abs(self.transimpedance(10 ** exponent)) / abs(self.dc()) - target,
                       lower, upper, xtol=1e-12)
        return float(10 ** found)

    def peaking(self):
        """max |Z| over |Z(0)|, never below 1."""
        frequencies, gain = self.sweep()
        top = int(np.argmax(gain))
        if top == len(gain) - 1:
            raise ModelError(f"|Z| still rises at {frequencies[-1]:.3g} Hz, the end of the sweep")
        if top == 0:
            return 1.0
        exponents = np.log10(frequencies)
        found = minimize_scalar(lambda exponent: -abs(self.transimpedance(10 ** exponent)),
                                bounds=(exponents[top - 1], exponents[top + 1]), method="bounded",
                                options={"xatol": 1e-10})
        return max(1.0, float(-found.fun / abs(self.dc())), float(gain[top]))


def path_for(gain, **values):
    """The path of a gain, with the divider ahead of the chain at 1 GV/A."""
    if gain not in GAINS:
        raise ModelError(f"gain must be one of {', '.join(GAINS)}, not {gain!r}")
    if gain == "1g":
        values.setdefault("divider", DIVIDER_RATIO)
    elif values.get("divider") is not None:
        raise ModelError(f"only the 1g path has a divider, not {gain}")
    return FeedbackPath(**values)


def largest_cf(path, frequency):
    """The largest cf for which the path's -3 dB point stays at or above frequency."""
    number("frequency", frequency, zero=False)

    # Once cf outweighs the chain, f3db falls as 1 / (2 pi |Z(0)| cf), so the
    # last crossing lies below this bound.
    bound = 4 * (1 / (2 * np.pi * abs(path.dc()) * frequency) + path.ground_total + path.cacross + path.cf_chain)
    values = np.linspace(bound / 400, bound, 400)
    reached = np.array([dataclasses.replace(path, cf=value).f3db() >= frequency for value in values])
    if not reached.any():
        raise ModelError(f"no cf up to {bound * 1e15:.4g} fF keeps f3db at {frequency:.4g} Hz")
    if reached[-1]:
        raise ModelError(f"f3db stays above {frequency:.4g} Hz up to cf = {bound * 1e15:.4g} fF")
    last = int(np.flatnonzero(reached)[-1])
    return float(brentq(lambda value: dataclasses.replace(path, cf=value).f3db() - frequency,
                        values[last], values[last + 1], xtol=1e-21))


# ---- bench figures -----------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """{name: value} of a file of name = number lines; # starts a comment line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path} is not a text file") from None
    found = {}
    for index, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = FIGURE.match(raw)
        if not match:
            raise ModelError(f"{path}:{index}: not a name = number line: {stripped!r}")
        name, value = match[1], match[2]
        try:
            value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{index}: {name} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{index}: {name} is not finite: {match[2]!r}")
        if name in found:
            raise ModelError(f"{path}:{index}: {name} is given twice")
        found[name] = value
    if not found:
        raise ModelError(f"{path} holds no figures")
    return found


def figure(figures, name, zero=True):
    if name not in figures:
        raise ModelError(f"the bench figures lack {name}")
    return number(name, figures[name], zero=zero)


def bench_path(figures, gain, cells, rswitch):
    """The path that the bench's capacitances describe."""
    # The bench reads the built Cf from FB to IN at 1 MHz. At 1 GV/A that
    # figure already holds CF200M through the divider's tap, so CF200M is not
    # added across the chain a second time.
    return path_for(gain, r=figure(figures, f"r_chain_{gain}_ohm", zero=False), cells=cells,
                    cground=figure(figures, "c_ground_ff") * 1e-15,
                    cacross=figure(figures, "c_across_ff") * 1e-15,
                    cf=figure(figures, f"cf_{gain}_ff") * 1e-15, rswitch=rswitch)


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def judge(path, figures, gain):
    """(name, bench, model, off, limit, ok) of each figure of one gain against a path."""
    bench = figure(figures, f"f3db_{gain}_khz", zero=False)
    model = path.f3db() / 1e3
    off = bench / model - 1
    results = [(f"f3db_{gain}_khz", bench, model, off, F3DB_TOLERANCE, abs(off) <= F3DB_TOLERANCE)]
    for frequency in PHASE_FREQUENCIES:
        name = f"ph{label(frequency)}_{gain}_deg"
        if name not in figures:
            raise ModelError(f"the bench figures lack {name}")
        bench = figures[name]
        model = path.phase(frequency)
        off = wrapped(bench - model)
        results.append((name, bench, model, off, PHASE_TOLERANCE, abs(off) <= PHASE_TOLERANCE))
    return results


def compare(figures, gains, cells=8, rswitch=SWITCH):
    """(name, bench, model, off, limit, ok) of every compared figure."""
    results = []
    for gain in gains:
        results += judge(bench_path(figures, gain, cells, rswitch), figures, gain)
    return results


# ---- command line ------------------------------------------------------------

def label(frequency):
    for scale, suffix in ((1e6, "meg"), (1e3, "k"), (1.0, "")):
        if frequency >= scale:
            return f"{frequency / scale:g}".replace(".", "p") + suffix
    return f"{frequency:g}".replace(".", "p")


def numbers(text, name):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise ModelError(f"{name} must be numbers with commas between them, not {text!r}") from None


def report(path, gain, cin, electrode, beta_at, bandwidth):
    lines = [(f"zdc_{gain}_ohm", abs(path.dc())),
             (f"f3db_{gain}_khz", path.f3db() / 1e3),
             (f"peak_{gain}", path.peaking())]
    lines += [(f"ph{label(frequency)}_{gain}_deg", path.phase(frequency)) for frequency in PHASE_FREQUENCIES]
    lines.append((f"cf_eff_{gain}_ff", path.effective_cf() * 1e15))
    for frequency in beta_at:
        beta = path.beta(frequency, cin, electrode)
        lines += [(f"beta{label(frequency)}_{gain}", abs(beta)),
                  (f"beta{label(frequency)}_{gain}_deg", math.degrees(np.angle(beta)))]
    if bandwidth is not None:
        lines.append((f"cf_max_{gain}_ff", largest_cf(path, bandwidth) * 1e15))
    return lines


# Options of one path, which --compare takes from the bench's figures instead
PATH_OPTIONS = ("r", "cground", "cacross", "cf", "k", "rdivider", "cf_chain", "cin", "beta_at", "bandwidth")


def parser():
    found = argparse.ArgumentParser(prog="python3 -m cluster_clamp.sizing.chain_rc",
                                    description="Transimpedance of a feedback path from its RC ladder, "
                                                "or a check of a bench's figures against it.")
    mode = found.add_mutually_exclusive_group(required=True)
    mode.add_argument("--gain", choices=GAINS, help="print the figures of this path")
    mode.add_argument("--compare", metavar="FIGURES", help="file of the bench's name = number lines")
    found.add_argument("--r", type=float, help="chain or resistor from end to end, ohms")
    found.add_argument("--cells", type=int, default=8)
    found.add_argument("--cground", help="total to ground, or one value per inner node with commas")
    found.add_argument("--cacross", type=float, help="across each cell")
    found.add_argument("--cf", type=float)
    found.add_argument("--rswitch", type=float, default=SWITCH)
    found.add_argument("--distributed", action="store_true", help="a uniform line in place of the ladder")
    found.add_argument("--k", type=float, help="divider ratio, 1g only")
    found.add_argument("--rdivider", type=float, help="divider resistance seen from the tap, 1g only")
    found.add_argument("--cf-chain", type=float, help="capacitance across the chain alone, 1g only")
    found.add_argument("--cin", type=float, help="IN to ground, for beta")
    found.add_argument("--electrode", action="store_true", help="add the electrode and cell to IN, for beta")
    found.add_argument("--beta-at", help="frequencies of beta with commas, 10e3,100e3,1e6 unless given")
    found.add_argument("--bandwidth", type=float, help="also print the largest cf that holds f3db here, Hz")
    found.add_argument("--gains", help="the gains that --compare checks, 200m,1g unless given")
    return found


def path_from(args):
    if args.r is None or args.cf is None:
        raise ModelError("--gain needs --r and --cf")
    extra = {key: value for key, value in (("divider", args.k), ("rdivider", args.rdivider),
                                           ("cf_chain", args.cf_chain)) if value is not None}
    if extra and args.gain != "1g":
        raise ModelError(f"--k, --rdivider and --cf-chain belong to the 1g path, not {args.gain}")
    cground = 0.0
    if args.cground is not None:
        grounds = numbers(args.cground, "--cground")
        cground = grounds if "," in args.cground else grounds[0]
    return path_for(args.gain, r=args.r, cells=args.cells, cground=cground, cacross=args.cacross or 0.0,
                    cf=args.cf, rswitch=args.rswitch, distributed=args.distributed, **extra)


def checked(results):
    for name, bench, model, off, limit, ok in results:
        if name.startswith("f3db"):
            spread = f"{off * 100:+.1f} % against {limit * 100:g} %"
        else:
            spread = f"{off:+.1f} against {limit:g} degrees"
        print(f"{'pass' if ok else 'FAIL'} {name}: bench {bench:.5g}, model {model:.5g}, {spread}")
    passed = sum(result[-1] for result in results)
    print(f"chain RC: {passed} of {len(results)} figures within tolerance")
    return 0 if passed == len(results) else 1


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.compare:
            given = [name for name in PATH_OPTIONS if getattr(args, name) is not None]
            if given or args.distributed or args.electrode:
                raise ModelError("--compare reads the path from the bench's figures, so it takes "
                                 "only --cells, --rswitch and --gains")
            gains = (args.gains or "200m,1g").split(",")
            for gain in gains:
                if gain not in ("200m", "1g"):
                    raise ModelError(f"--gains takes 200m and 1g, not {gain!r}")
            if len(set(gains)) != len(gains):
                raise ModelError(f"--gains names a gain twice: {args.gains}")
            results = compare(read_figures(args.compare), gains, args.cells, args.rswitch)
        else:
            if args.gains is not None:
                raise ModelError("--gains belongs to --compare")
            beta_at = BETA_FREQUENCIES
            if args.beta_at is not None:
                beta_at = [number("--beta-at", value) for value in numbers(args.beta_at, "--beta-at")]
            lines = report(path_from(args), args.gain, args.cin or 0.0, Electrode() if args.electrode else None,
                           beta_at, args.bandwidth)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if args.compare:
        return checked(results)
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
