# ---------------------------------------------------------------------------
# feedback_missing_part.toml: divider names a cell the description lacks
# ---------------------------------------------------------------------------
kits = ["sky130"]

[cell.gain_switch]
primitive = "gain_switch"

[cell.poly_resistor_2m]
primitive = "poly_resistor"
value     = 2e6

[cell.mim_cap_1p5]
primitive = "mim_cap"
value     = 1.5e-12

[cell.pseudo_resistor_chain]
primitive = "pseudo_resistor_chain"

[cell.mim_cap_40f]
primitive = "mim_cap"
value     = 40e-15

[cell.poly_divider]
primitive = "poly_divider"

[cell.feedback_chain]
primitive = "feedback_chain"
divider   = "poly_divider_16"
