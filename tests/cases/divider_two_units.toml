# ---------------------------------------------------------------------------
# divider_two_units.toml: poly divider of the fewest units, a half ratio
# ---------------------------------------------------------------------------
kits = ["sky130"]

[cell.poly_divider]
primitive = "poly_divider"
unit      = 100e3
units     = 2
