# ---------------------------------------------------------------------------
# chain_fingers.toml: pseudo resistor with two-finger chain devices
# ---------------------------------------------------------------------------
kits = ["sky130"]

[cell.pseudo_resistor]
primitive     = "pseudo_resistor"
chain_w       = 4.0
chain_l       = 2.0
chain_fingers = 2
