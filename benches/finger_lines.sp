finger_lines: kit devices written with W and nf against one line a finger
* ---------------------------------------------------------------------------
* finger_lines.sp: W and nf against one line a finger
* ---------------------------------------------------------------------------
* Magic extracts each finger of a drawn device as a device of its own, and
* ngspice bins a line with W and nf by its whole width. M6 of the bias mirror
* is set against the same gate written both ways, at the same bias.

.options reltol=1e-6 abstol=1e-16
VDD   vdd  0  {vdd}

* ===========================================================================
* M6 of current_mirror_bias at 6 uA, drain at 0.88 V
* ===========================================================================
IB    vdd  gb 1u
V6    d6   0  0.88
V5    d5   0  1.65
XB    gb d6 d5 0 current_mirror_bias

XM6W  d6w gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=24 L=3 nf=12
V6W   d6w  0  0.88
XM6_1 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_2 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_3 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_4 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_5 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_6 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_7 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_8 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_9 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_10 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_11 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
XM6_12 d6f gb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=3 nf=1
V6F   d6f  0  0.88

* ===========================================================================
* 8/1 um pfet in 2 fingers, as PA of the chain, at 0.75 V of gate drive
* ===========================================================================
VSP   sp   0  1.65
VGP   gp   0  0.9
VDP   dp   0  1.64
XPW   dpw gp sp sp sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2
VPW   dpw dp 0
XP_1  dpf gp sp sp sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1
XP_2  dpf gp sp sp sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1
VPF   dpf dp 0

.control
set num_threads=1
op
let m6_nf_line_over_cell = i(v6w) / i(v6)
let m6_finger_lines_over_cell = i(v6f) / i(v6)
let chain_nf_line_over_finger_lines = i(vpw) / i(vpf)
print m6_nf_line_over_cell m6_finger_lines_over_cell chain_nf_line_over_finger_lines
.endc
.end
