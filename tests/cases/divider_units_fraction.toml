# ---------------------------------------------------------------------------
# divider_units_fraction.toml: poly divider with a fractional unit count
# ---------------------------------------------------------------------------
kits = ["sky130"]

[cell.poly_divider]
primitive = "poly_divider"
unit      = 100e3
units     = 8.5
