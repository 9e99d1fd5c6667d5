# ---------------------------------------------------------------------------
# kits/sky130.py: SKY130 layers, rules and devices
# ---------------------------------------------------------------------------

NAME = "sky130"
DBU = 0.001
GRID = 0.005

# ---- GDS layers (number, datatype) ----------------------------------------
LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "li1":     (67, 20),
    "li1.label": (67, 5),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "met1.label": (68, 5),
    "via":     (68, 44),
    "met2":    (69, 20),
    "met2.label": (69, 5),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "met3.label": (70, 5),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "met4.label": (71, 5),
    "capm":    (89, 44),
    "rpm":     (86, 20),
    "urpm":    (79, 20),
    "poly.res": (66, 13),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "hvi":     (75, 20),
    "hvntm":   (125, 20),
    "boundary": (235, 4),
}

# ---- design rules used by the generators (um) -----------------------------
# Names follow the SKY130 periphery rules. The high-voltage values apply
# because every device here is a g5v0d10v5 device under hvi.
RULES = {
    "difftap.14":   0.29,   # HV diffusion width
    "difftap.3":    0.27,   # diffusion to tap spacing
    "difftap.15b":  0.37,   # HV n+ diffusion to p+ tap spacing
    "difftap.17":   0.33,   # n-well enclosure of HV p+ diffusion
    "difftap.19":   0.33,   # n-well enclosure of HV n+ tap
    "difftap.9":    0.34,   # n+ diffusion to n-well spacing
    "difftap.11":   0.13,   # p+ tap to n-well spacing
    "difftap.20":   0.76,   # HV diffusion in n-well to p+ tap spacing
    "poly.1b":      0.50,   # HV gate length
    "poly.2":       0.21,   # poly spacing
    "poly.7":       0.25,   # diffusion extension beyond gate
    "poly.8":       0.13,   # poly endcap beyond diffusion
    "licon.1":      0.17,   # licon size
    "licon.2":      0.17,   # licon spacing
    "licon.5c":     0.06,   # diffusion enclosure of licon, one direction
    "licon.7":      0.12,   # tap enclosure of licon along the tap
    "licon.8a":     0.08,   # poly enclosure of licon, one direction, and of a slotted licon
    "licon.9":      0.235,  # poly licon to p+ diffusion (with psdm.5a)
    "licon.11":     0.055,  # diffusion licon to gate
    "licon.15":     0.10,   # npc enclosure of poly licon
    "li.1":         0.17,   # li1 width
    "li.3":         0.17,   # li1 spacing
    "li.5":         0.08,   # li1 enclosure of licon, two adjacent edges
    "ct.1":         0.17,   # mcon size
    "ct.2":         0.19,   # mcon spacing
    "m1.1":         0.14,   # met1 width
    "m1.2":         0.14,   # met1 spacing
    "m1.4":         0.03,   # met1 enclosure of mcon
    "m1.5":         0.06,   # met1 enclosure of mcon, two adjacent edges
    "m1.6":         0.083,  # met1 area
    "via.1a":       0.15,   # via size
    "via.2":        0.17,   # via spacing
    "via.4a":       0.055,  # met1 enclosure of via
    "via.5a":       0.085,  # met1 enclosure of via, two adjacent edges
    "m2.1":         0.14,   # met2 width
    "m2.2":         0.14,   # met2 spacing
    "m2.4":         0.055,  # met2 enclosure of via
    "m2.5":         0.085,  # met2 enclosure of via, two adjacent edges
    "nsd.5a":       0.125,  # implant enclosure of diffusion and tap
    "nsd.2":        0.38,   # implant spacing
    "nwell.1":      0.84,   # n-well width
    "nwell.2a":     1.27,   # n-well spacing
    "nwell.8":      2.00,   # HV n-well spacing, Magic full rules
    "nwell.5a":     0.40,   # n-well enclosure of deep n-well, outside
    "nwell.6":      1.03,   # deep n-well enclosure of the n-well hole
    "nwell.7":      4.50,   # deep n-well to unrelated n-well spacing
    "dnwell.2":     3.00,   # deep n-well width
    "dnwell.3":     6.30,   # deep n-well spacing
    "hvi.1":        0.60,   # hvi width
    "hvntm.1":      0.70,   # hvntm width
    "hvntm.3":      0.185,  # hvntm enclosure of HV n+ diffusion
    "via2.1a":      0.20,   # via2 size
    "via2.2":       0.20,   # via2 spacing
    "via2.4":       0.04,   # met2 enclosure of via2
    "via2.5":       0.085,  # met2 enclosure of via2, two adjacent edges
    "m3.1":         0.30,   # met3 width
    "m3.2":         0.30,   # met3 spacing
    "m3.3d":        0.40,   # met3 spacing to met3 wider than 3 um
    "m3.4":         0.065,  # met3 enclosure of via2
    "m3.6":         0.24,   # met3 area
    "via3.1":       0.20,   # via3 size
    "via3.2":       0.20,   # via3 spacing
    "via3.4":       0.06,   # met3 enclosure of via3
    "via3.5":       0.09,   # met3 enclosure of via3, two adjacent edges
    "m4.1":         0.30,   # met4 width
    "m4.2":         0.30,   # met4 spacing
    "m4.3":         0.065,  # met4 enclosure of via3
    "m4.5b":        0.40,   # met4 spacing to met4 wider than 3 um
    "capm.1":       1.00,   # capm width
    "capm.2a":      0.84,   # capm spacing
    "capm.2b":      1.20,   # bottom plate spacing
    "capm.3":       0.14,   # met3 enclosure of capm
    "capm.4":       0.14,   # capm enclosure of via3
    "capm.5":       0.14,   # capm to via3 spacing
    "capm.6":       40.0,   # capm wider than this in both directions (KLayout sky130A.lydrc)
    "capm.8":       0.14,   # capm to via2 spacing
    "capm.11":      0.50,   # capm to unrelated met3 spacing
    "poly.9":       0.48,   # poly resistor to diffusion or tap spacing
    "rpm.1a":       1.27,   # rpm and urpm width
    "rpm.3":        0.20,   # rpm and urpm enclosure of the resistor
    "rpm.4":        0.11,   # psdm enclosure of the resistor
    "rpm.5":        0.095,  # npc enclosure of the resistor
    "licon.1b":     0.19,   # slotted licon width
    "licon.1c":     2.00,   # slotted licon length
    "licon.2c":     0.51,   # slotted licon spacing, long edges facing
}

# Spacing from a device's diffusion and poly to the inside of its ring tap.
RING_CLEARANCE = 0.38
# Margin of the thick-oxide marker round what it covers.
HVI_MARGIN = 0.185

# ---- devices -------------------------------------------------------------
MODELS = {
    "nfet": "sky130_fd_pr__nfet_g5v0d10v5",
    "pfet": "sky130_fd_pr__pfet_g5v0d10v5",
    "mim":  "sky130_fd_pr__cap_mim_m3_1",
}
MIN_LENGTH = RULES["poly.1b"]

# ---- MIM capacitor -----------------------------------------------------------
# sky130_fd_pr__cap_mim_m3_1 in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice reads
#   sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw)
# with the nominal values of parameters_cap_nom.spice in the same folder.
MIM_AREA_CAP = 2e-15    # F/um2, sw_cap_mim_ca
MIM_DW       = 0.15     # um, sw_cap_mim_dw


def mim_farads(w, l):
    """Farads of one cap_mim_m3_1 whose capm is w by l um."""
    return MIM_AREA_CAP * (w + MIM_DW) * (l + MIM_DW)

# ---- precision poly resistors ----------------------------------------------
# Typical values of sky130_fd_pr__res_xhigh_po and sky130_fd_pr__res_high_po in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice, with the
# sheet resistances of parameters_res_nom.spice. The fixed-width models
# (..._0p35 and so on in combined/rescap/sky130_fd_pr__model__res.model.spice)
# call them with w set. A piece of length l (um) reads
#   sheet * (l + extra_length) / w_eff + heads * head / (w_eff + head_width)
# with w_eff = w + extra_width - 0.0672 * max(0.69 - w, 0).
RESISTORS = {
    #          sheet    extra_length  extra_width  head      head_width  heads  implant
    "xhigh":  (2000.0,  -0.0592,      -0.056,      188.2,    1.41,       2,     "urpm"),
    "high":   (325.0,    0.247,       -0.001,      345.8312, 0.1558,     1,     "rpm"),
}
# Temperature terms are left out, because ngspice applies none to the xhigh
# body. At 27 C the high_po body reads 0.15 % below this value.
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
# Shortest body that the kit's resistor PCells draw.
RESISTOR_MIN_LENGTH = 0.50


def resistor_model(kind, width):
    whole, fraction = f"{width:.2f}".split(".")
    return f"sky130_fd_pr__res_{kind}_po_{whole}p{fraction}"


def resistor_ohms(kind, width, length):
    """Ohms of one piece whose body marker is length um long."""
    sheet, extra_length, extra_width, head, head_width, heads, _ = RESISTORS[kind]
    effective = width + extra_width - 0.0672 * max(0.69 - width, 0)
    return sheet * (length + extra_length) / effective + heads * head / (effective + head_width)


# ---- connectivity ------------------------------------------------------------
# Conductors and cuts from the tap up, joined in this order. Diffusion and poly
# stay out, so that the ring check never joins a ring to the devices inside it.
# The stack ends at met3, because via3 lands on a MIM top plate, not on met3.
RING_STACK = ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
LABELS = {
    "li1":  "li1.label",
    "met1": "met1.label",
    "met2": "met2.label",
    "met3": "met3.label",
    "met4": "met4.label",
}

# ---- guard rings -----------------------------------------------------------
# The one conductor that both the ring generator and the ring check use.
RING_CONDUCTOR = "li1"
RING_CONTACT = "licon"
# Every point of a ring's tap lies within this distance of one of its contacts.
# Contacts keep clear of the corners, whose outer tips lie up to 0.58 um away.
RING_CONTACT_GAP = 0.60
