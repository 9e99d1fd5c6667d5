# ---------------------------------------------------------------------------
# build.py: writes each cell's GDS, SPICE and guard list
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

from . import description, netlist
from .kits import UnknownKit, load


def build(description_path, kit_name, out, only=None):
    """Write every cell, or the cells named; nothing is written unless every cell builds."""
    kit = load(kit_name)
    cells, _ = description.read(description_path)
    if only:
        unknown = sorted(set(only) - set(cells))
        if unknown:
            raise description.DescriptionError(f"the description has no cell {', '.join(unknown)}")
        cells = {name: cells[name] for name in only}

    made = {}
    for name, cell in cells.items():
        subckt = cell.subckt(kit)
        if not hasattr(cell, "draw"):
            made[name] = (subckt, None, None)
            continue
        drawing, guards = cell.draw(kit)
        drawing.cell.flatten(True)
        placed = {(guard.what, guard.kind, guard.net): guard.area for guard in guards}
        entries = []
        for what, kind, net in cell.guards():
            if (what, kind, net) not in placed:
                raise ValueError(f"{name}: the drawing places no area for the guard {what} ({kind} on {net})")
            area = placed[(what, kind, net)]
            entries.append({"what": what, "kind": kind, "net": net, "area": [area.left, area.bottom, area.right, area.top]})
        made[name] = (subckt, drawing, entries)

    out = Path(out)
    for folder in ("gds", "spice", "guards"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for name, (subckt, drawing, entries) in made.items():
        netlist.write(subckt, out / "spice" / f"{name}.spice", f"{name} for {kit.NAME}")
        if drawing is None:
            print(f"built {name} for {kit.NAME}: schematic only, no layout yet")
            continue
        drawing.write(out / "gds" / f"{name}.gds")
        (out / "guards" / f"{name}.json").write_text(json.dumps({"cell": name, "kit": kit.NAME, "guards": entries}, indent=1) + "\n")
        print(f"built {name} for {kit.NAME}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cluster_clamp.build", description="Write GDS, SPICE and guard lists.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--description", default="designs/clamp.toml")
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build(args.description, args.kit, args.out, args.cells)
    except (UnknownKit, description.DescriptionError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
