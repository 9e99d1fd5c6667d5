# ---------------------------------------------------------------------------
# tests/spice_flat.py: written netlist flattened to kit devices
# ---------------------------------------------------------------------------
import dataclasses

from spice_lines import devices


@dataclasses.dataclass(frozen=True)
class Element:
    """One kit device of the flattened netlist.

    within holds (instance, cell) from the top down. Nets inside an instance
    carry the instance path, as ngspice names them (XSW.S2M).
    """

    name: str
    model: str
    nets: tuple
    params: dict
    within: tuple


def kit_models(kit):
    """{model: (terminal count, parameter names)} of every device the netlister writes."""
    found = {kit.MODELS["nfet"]: (4, {"W", "L", "nf"}),
             kit.MODELS["pfet"]: (4, {"W", "L", "nf"}),
             kit.MODELS["mim"]:  (2, {"W", "L"})}
    for kind in kit.RESISTORS:
        for width in kit.RESISTOR_WIDTHS:
            found[kit.resistor_model(kind, width)] = (3, {"L"})
    return found


def subcircuits(text):
    """{name: ports} of every subcircuit; any line that is not read raises ValueError."""
    found = {}
    inside = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise ValueError(f"line {number}: .subckt opens inside {inside}")
            if len(words) < 3 or words[1] in found:
                raise ValueError(f"line {number}: not a new subcircuit with ports: {line!r}")
            inside = words[1]
            found[inside] = tuple(words[2:])
        elif head == ".ends":
            if inside is None or words[1:] not in ([], [inside]):
                raise ValueError(f"line {number}: {line!r} closes no open subcircuit")
            inside = None
        elif head.startswith("x") and inside is not None:
            plain = [word for word in words if "=" not in word]
            if words[:len(plain)] != plain or len(plain) < 3:
                raise ValueError(f"line {number}: not an instance line: {line!r}")
        else:
            raise ValueError(f"line {number}: not read: {line!r}")
    if inside is not None:
        raise ValueError(f"subcircuit {inside} has no .ends")
    return found


def flatten(text, top, kit):
    """[Element] of every kit device under the subcircuit top, with its nets named from the top."""
    ports = subcircuits(text)
    if top not in ports:
        raise ValueError(f"the netlist holds no subcircuit {top}")
    models = kit_models(kit)
    bodies = {name: devices(text, name) for name in ports}
    found = []

    def walk(cell, within, nets):
        if len(within) > len(ports):
            raise ValueError(f"{cell} instantiates itself")
        prefix = "".join(f"{instance}." for instance, _ in within)
        for name, (terminals, model, params) in bodies[cell].items():
            mapped = tuple(nets.get(net, prefix + net) for net in terminals)
            instance = f"X{name}"
            if model in ports:
                if params or len(terminals) != len(ports[model]):
                    raise ValueError(f"{prefix}{instance} gives {len(terminals)} nets and {sorted(params)} "
                                     f"to {model}, whose ports are {' '.join(ports[model])}")
                walk(model, within + ((instance, model),), dict(zip(ports[model], mapped)))
                continue
            if model not in models:
                raise ValueError(f"{prefix}{instance}: {model} is neither a subcircuit nor a kit device")
            count, keys = models[model]
            numbers = all(isinstance(value, float) and value > 0 for value in params.values())
            if len(terminals) != count or set(params) != keys or not numbers:
                raise ValueError(f"{prefix}{instance}: a {model} needs {count} nets and positive "
                                 f"{', '.join(sorted(keys))}")
            found.append(Element(prefix + instance, model, mapped, params, within))

    walk(top, (), {port: port for port in ports[top]})
    return found


def renamed(text, suffix):
    """The netlist with suffix added to the name of every subcircuit, where defined and where used."""
    names = set(subcircuits(text))
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1:
            words[1] += suffix
            line = " ".join(words)
        elif words and words[0][0] in "Xx":
            plain = [word for word in words if "=" not in word]
            if plain[-1] in names:
                words[len(plain) - 1] += suffix
                line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"
