# ---------------------------------------------------------------------------
# divider_units_text.toml: poly divider with its unit count in words
# ---------------------------------------------------------------------------
kits = ["sky130"]

[cell.poly_divider]
primitive = "poly_divider"
unit      = 100e3
units     = "eight"
