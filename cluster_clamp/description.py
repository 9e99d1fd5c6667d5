# ---------------------------------------------------------------------------
# description.py: reads the one description of the design
# ---------------------------------------------------------------------------
import dataclasses
import tomllib

from .blocks.clamp_pixel import ClampPixel
from .blocks.feedback_chain import FeedbackChain
from .blocks.gain_bias import GainBias
from .blocks.gain_switch import GainSwitch
from .blocks.opamp import Opamp
from .blocks.pseudo_resistor_chain import PseudoResistorChain
from .primitives.current_mirror import CurrentMirror
from .primitives.diff_pair import DiffPair
from .primitives.guard_ring import GuardRing
from .primitives.mim_array import MimArray
from .primitives.mim_cap import MimCap
from .primitives.poly_divider import PolyDivider
from .primitives.poly_resistor import PolyResistor
from .primitives.pseudo_resistor import PseudoResistor

PRIMITIVES = {
    "guard_ring": GuardRing,
    "pseudo_resistor": PseudoResistor,
    "mim_array": MimArray,
    "poly_resistor": PolyResistor,
    "mim_cap": MimCap,
    "poly_divider": PolyDivider,
    "pseudo_resistor_chain": PseudoResistorChain,
    "gain_switch": GainSwitch,
    "feedback_chain": FeedbackChain,
    "diff_pair": DiffPair,
    "current_mirror": CurrentMirror,
    "opamp": Opamp,
    "gain_bias": GainBias,
    "clamp_pixel": ClampPixel,
}


class DescriptionError(ValueError):
    pass


def pairs(name, key, value):
    """A list of [name, count] pairs, as a tuple of tuples."""
    good = isinstance(value, list) and value and all(
        isinstance(pair, list) and len(pair) == 2 and isinstance(pair[0], str)
        and isinstance(pair[1], int) and not isinstance(pair[1], bool) for pair in value)
    if not good:
        raise DescriptionError(f"cell {name}: {key} must be a list of [name, count] pairs, not {value!r}")
    return tuple(tuple(pair) for pair in value)


def cell_from(name, entry):
    if not isinstance(entry, dict) or "primitive" not in entry:
        raise DescriptionError(f"cell {name}: needs a primitive, one of {', '.join(PRIMITIVES)}")
    values = dict(entry)
    kind = values.pop("primitive")
    if kind not in PRIMITIVES:
        raise DescriptionError(f"cell {name}: unknown primitive '{kind}'; the primitives are {', '.join(PRIMITIVES)}")
    cls = PRIMITIVES[kind]
    fields = {field.name: field for field in dataclasses.fields(cls)}
    for key, value in values.items():
        if key not in fields or key in ("name", "parts"):
            raise DescriptionError(f"cell {name}: {kind} has no parameter '{key}'")
        wanted = type(fields[key].default)
        if wanted is tuple:
            value = pairs(name, key, value)
        if wanted is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, wanted) or (isinstance(value, bool) and wanted is not bool):
            kind_name = {float: "a number", int: "a whole number", str: "a string", bool: "true or false"}.get(wanted, wanted.__name__)
            raise DescriptionError(f"cell {name}: {key} must be {kind_name}, not {value!r}")
        values[key] = value
    return cls(name=name, **values)


def read(path):
    """{cell name: cell}, in the order written, and the kits named."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DescriptionError(f"cannot read the description {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path} is not valid TOML: {error}") from None
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise DescriptionError(f"{path} describes no [cell.NAME]")
    kits = data.get("kits")
    if not isinstance(kits, list) or not kits or not all(isinstance(kit, str) for kit in kits):
        raise DescriptionError(f"{path} must list its kits, as kits = [\"sky130\"]")
    built = {name: cell_from(name, entry) for name, entry in cells.items()}
    return {name: resolved(name, cell, built) for name, cell in built.items()}, kits


def resolved(name, cell, cells):
    """A block with each part it names looked up among the cells, or the cell as it is.

    A part is a cell of another kind than its block, so the look-up cannot loop.
    """
    wanted = getattr(cell, "PARTS", None)
    if wanted is None:
        return cell
    kinds = {cls: kind for kind, cls in PRIMITIVES.items()}
    parts = {}
    for field, kind in wanted.items():
        part_name = getattr(cell, field)
        if part_name not in cells:
            raise DescriptionError(f"cell {name}: {field} names the cell '{part_name}', which the description lacks")
        found = kinds[type(cells[part_name])]
        if found != kind:
            raise DescriptionError(f"cell {name}: {field} must name a {kind} cell, and '{part_name}' is a {found}")
        parts[field] = resolved(part_name, cells[part_name], cells)
    return dataclasses.replace(cell, parts=parts)
