# ---------------------------------------------------------------------------
# blocks/parts.py: blocks built from other cells of the description
# ---------------------------------------------------------------------------


def part_of(block, field):
    """The cell that read() resolved for one part field of a block."""
    if not block.parts or field not in block.parts:
        raise ValueError(f"{block.name}: part {field} ({getattr(block, field)}) is not resolved from the description")
    return block.parts[field]


def place(block, cell, kit, instances):
    """Each (instance, part field, {part port: net}) as an instance of the part's subcircuit, made once a part.

    A part whose ports differ from the map is an error.
    """
    made = {}
    for instance, field, nets in instances:
        part = part_of(block, field)
        if part.name not in made:
            made[part.name] = part.subckt(kit)
        sub = made[part.name]
        if set(sub.ports) != set(nets):
            raise ValueError(f"{block.name}: {instance} maps the ports {sorted(nets)} onto {sub.name}, "
                             f"whose ports are {list(sub.ports)}")
        cell.instance(instance, sub, [nets[port] for port in sub.ports])
