# ---------------------------------------------------------------------------
# divider_one_unit.toml: poly divider one unit short of a ratio
# ---------------------------------------------------------------------------
kits = ["sky130"]

[cell.poly_divider]
primitive = "poly_divider"
unit      = 100e3
units     = 1
