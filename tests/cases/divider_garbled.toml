# ---------------------------------------------------------------------------
# divider_garbled.toml: poly divider entry cut off mid-line
# ---------------------------------------------------------------------------
kits = ["sky130"]

[cell.poly_divider
primitive = "poly_divider"
units     = 8 = 
