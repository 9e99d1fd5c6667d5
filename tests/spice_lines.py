# ---------------------------------------------------------------------------
# tests/spice_lines.py: subcircuit instance lines of a written deck
# ---------------------------------------------------------------------------


def number(text):
    try:
        return float(text)
    except ValueError:
        return text


def devices(text, cell=None):
    """{name: (nets, model, params)} of the X lines, in one subcircuit if named.

    The leading X is dropped from each name, nets are a tuple and each parameter
    is a float where it reads as one.
    """
    found = {}
    inside = cell is None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = cell is None or words[1] == cell
        elif words[0].lower() == ".ends":
            inside = cell is None
        elif inside and words[0][0] in "Xx":
            params = {key: number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
            plain = [word for word in words if "=" not in word]
            if plain[0][1:] in found:
                raise ValueError(f"the deck holds {plain[0]} twice")
            found[plain[0][1:]] = (tuple(plain[1:-1]), plain[-1], params)
    return found
