# ---------------------------------------------------------------------------
# kits/__init__.py: process kit lookup
# ---------------------------------------------------------------------------
import importlib

KNOWN = ("sky130",)


class UnknownKit(ValueError):
    pass


def load(name):
    if name not in KNOWN:
        raise UnknownKit(f"unknown kit '{name}': the kits are {', '.join(KNOWN)}")
    return importlib.import_module(f"{__name__}.{name}")
