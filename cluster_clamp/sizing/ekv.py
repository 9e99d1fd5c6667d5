# ---------------------------------------------------------------------------
# sizing/ekv.py: EKV device equations and the fitted kit parameters
# ---------------------------------------------------------------------------
import dataclasses
import math
import tomllib
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROLES = ("nfet", "pfet")
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 85.0)
PER_LENGTH = ("n0", "vth", "vth_lin", "i0", "val")
PER_CORNER = ("theta", "ecrit", "kf", "af", "cox", "cov")


class FitError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def corner_key(process, temp):
    return f"{process}_{temp:g}".replace("-", "m")


# ===========================================================================
# Equations
# ===========================================================================
# The drain current in saturation follows the EKV interpolation
#   F = ln^2(1 + exp((Vgs - Vth) / (2 n UT))),   IC (1 + IC / (4 ICcrit)) = F,
#   Id = I0 (W/L) IC,   ICcrit = (1 / (4 n UT (theta + 1 / (L Ecrit))))^2,
# so that velocity saturation and mobility reduction lower the current in strong
# inversion. gm is the derivative of that current, and Vdsat = 2 UT sqrt(IC + 0.25) + 3 UT.
def critical_ic(n, ut, theta, ecrit, l):
    slope = theta + 1.0 / (l * ecrit)
    if slope <= 0:
        return math.inf
    return (1.0 / (4.0 * n * ut * slope)) ** 2


def f_of_ic(ic, iccrit):
    return ic * (1.0 + ic / (4.0 * iccrit)) if math.isfinite(iccrit) else ic


def ic_of_f(f, iccrit):
    if not math.isfinite(iccrit):
        return f
    return 2.0 * iccrit * (math.sqrt(1.0 + f / iccrit) - 1.0)


def gm_over_id(ic, n, ut, iccrit):
    """gm/Id (1/V) at inversion coefficient ic."""
    f = f_of_ic(ic, iccrit)
    root = math.sqrt(f)
    stretch = math.sqrt(1.0 + f / iccrit) if math.isfinite(iccrit) else 1.0
    return root * (-math.expm1(-root)) / (n * ut * ic * stretch)


def overdrive(ic, n, ut, iccrit):
    """Vgs - Vth (V) at inversion coefficient ic."""
    root = math.sqrt(f_of_ic(ic, iccrit))
    return 2.0 * n * ut * math.log(math.expm1(root))


def ic_at(vov, n, ut, iccrit):
    """Inversion coefficient at overdrive Vgs - Vth."""
    x = vov / (2.0 * n * ut)
    soft = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
    return ic_of_f(soft * soft, iccrit)


def saturation_voltage(ic, ut):
    return 2.0 * ut * math.sqrt(ic + 0.25) + 3.0 * ut


# ===========================================================================
# A device at one corner
# ===========================================================================
@dataclasses.dataclass(frozen=True)
class Device:
    """One kit device at one process corner and temperature, with its parameters along L."""

    role: str
    model: str
    process: str
    temp: float
    lengths: tuple
    n0: tuple
    vth: tuple
    vth_lin: tuple     # at |Vds| = 50 mV
    i0: tuple          # A, per square
    val: tuple         # V/um
    theta: float       # 1/V
    ecrit: float       # V/um, inf where the sweep shows no velocity saturation
    kf: float          # V2 um2 at 1 Hz
    af: float
    cox: float         # F/um2
    cov: float         # F/um, overlap of each side

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    def along(self, name, l):
        """A per-length parameter at length l, linear in 1/L between the fitted lengths."""
        values = getattr(self, name)
        lengths = self.lengths
        if not lengths[0] - 1e-9 <= l <= lengths[-1] + 1e-9:
            raise FitError(f"{self.model}: L = {l:g} um lies outside the fitted lengths {lengths[0]:g} to {lengths[-1]:g} um")
        for index in range(len(lengths) - 1):
            if l <= lengths[index + 1] + 1e-12:
                low, high = lengths[index], lengths[index + 1]
                share = (1 / l - 1 / low) / (1 / high - 1 / low)
                return values[index] + share * (values[index + 1] - values[index])
        return values[-1]

    def iccrit(self, l):
        return critical_ic(self.along("n0", l), self.ut, self.theta, self.ecrit, l)

    def ic(self, current, w, l):
        return current / (self.along("i0", l) * w / l)

    def gm(self, current, w, l):
        n = self.along("n0", l)
        return current * gm_over_id(self.ic(current, w, l), n, self.ut, self.iccrit(l))

    def gds(self, current, l):
        return current / (l * self.along("val", l))

    def vdsat(self, current, w, l):
        return saturation_voltage(self.ic(current, w, l), self.ut)

    def vgs(self, current, w, l):
        """|Vgs| in saturation with the source on the bulk."""
        n = self.along("n0", l)
        return self.along("vth", l) + overdrive(self.ic(current, w, l), n, self.ut, self.iccrit(l))

    def current(self, vgs, w, l):
        """|Id| in saturation at |Vgs|."""
        n = self.along("n0", l)
        return self.along("i0", l) * w / l * ic_at(vgs - self.along("vth", l), n, self.ut, self.iccrit(l))

    def channel_conductance(self, vgs, w, l):
        """gds at Vds = 0, I0 (W/L) ln(1 + e^x) s(x) / UT with x = (Vgs - Vth) / (2 n UT) and Vth at low Vds."""
        n = self.along("n0", l)
        x = (vgs - self.along("vth_lin", l)) / (2 * n * self.ut)
        soft = x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))
        return self.along("i0", l) * w / l * soft / (1 + math.exp(-x)) / self.ut

    def width(self, current, l, ic):
        """W that puts current at inversion coefficient ic."""
        return current * l / (self.along("i0", l) * ic)

    def cgs(self, current, w, l):
        """Gate-source capacitance in saturation: two thirds of the channel in strong inversion, less in weak, and the overlap."""
        ic = self.ic(current, w, l)
        share = (2.0 / 3.0) * ic / (ic + 1.0) if ic < 1e6 else 2.0 / 3.0
        return self.cox * w * l * share + self.cov * w

    def cgd(self, w):
        return self.cov * w

    def flicker(self, w, l, frequency):
        """Gate-referred flicker noise density, V2/Hz."""
        return self.kf / (w * l * frequency ** self.af)


@dataclasses.dataclass(frozen=True)
class Fit:
    kit: str
    path: str
    devices: dict      # (role, process, temp): Device

    def device(self, role, process, temp):
        key = (role, process, float(temp))
        if key not in self.devices:
            raise FitError(f"{self.path} holds no fit of {role} at {process}, {temp:g} C")
        return self.devices[key]


# ===========================================================================
# Fit files
# ===========================================================================
def _number(value, where, infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise FitError(f"{where} must be a number, not {value!r}")
    if math.isinf(value) and not (infinite and value > 0):
        raise FitError(f"{where} must be finite, not {value!r}")
    return float(value)


def load(path, kit=None):
    """The fit written by cluster_clamp.sizing.fit, checked for every part the sizing needs."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise FitError(f"cannot read the fit {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path} is not valid TOML: {error}") from None
    if kit is not None and data.get("kit") != kit:
        raise FitError(f"{path} is a fit of {data.get('kit')!r}, not of {kit}")
    devices = {}
    for role in ROLES:
        entry = data.get(role)
        if not isinstance(entry, dict):
            raise FitError(f"{path} has no [{role}] table")
        model = entry.get("model")
        lengths = entry.get("lengths")
        if not isinstance(model, str) or not isinstance(lengths, list) or len(lengths) < 2:
            raise FitError(f"{path}: [{role}] needs a model name and at least two lengths")
        lengths = tuple(_number(value, f"{path}: {role}.lengths") for value in lengths)
        if list(lengths) != sorted(set(lengths)):
            raise FitError(f"{path}: {role}.lengths must rise")
        for process in PROCESSES:
            for temp in TEMPERATURES:
                key = corner_key(process, temp)
                where = f"{path}: {role}.{key}"
                corner = entry.get(key)
                if not isinstance(corner, dict):
                    raise FitError(f"{where} is missing")
                values = {}
                for name in PER_LENGTH:
                    row = corner.get(name)
                    if not isinstance(row, list) or len(row) != len(lengths):
                        raise FitError(f"{where}.{name} must hold one number for each of the {len(lengths)} lengths")
                    values[name] = tuple(_number(value, f"{where}.{name}") for value in row)
                for name in PER_CORNER:
                    values[name] = _number(corner.get(name), f"{where}.{name}", infinite=name == "ecrit")
                for name in ("n0", "i0", "val"):
                    if min(values[name]) <= 0:
                        raise FitError(f"{where}.{name} must be positive")
                for name in ("ecrit", "kf", "af", "cox"):
                    if values[name] <= 0:
                        raise FitError(f"{where}.{name} must be positive")
                devices[(role, process, temp)] = Device(role=role, model=model, process=process, temp=temp,
                                                        lengths=lengths, **values)
    return Fit(kit=data.get("kit"), path=str(path), devices=devices)


def fit_path(kit, root=None):
    return Path(root or Path(__file__).resolve().parents[2], "models", f"{kit}_ekv.toml")
