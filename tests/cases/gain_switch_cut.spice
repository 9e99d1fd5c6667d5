* gain_switch for sky130, cut off in the middle of a device line
* ---------------------------------------------------------------------------
* gain_switch_cut.spice: a netlist that ngspice must refuse
* ---------------------------------------------------------------------------
.subckt gain_switch FB R2M CHA DTOP TAP GSEL1 GSEL0 VDD VSS
XMPG0B G0B GSEL0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNG0B G0B GSEL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMPG1B G1B GSEL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNG1B G1B GSEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMPS2M1 XS2M GSEL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMPS2M2 S2M GSEL0 XS2M VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNS2M1 S2M GSEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMNS2M2 S2M GSEL0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMPS2MB S2MB S2M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNS2MB S2MB S2M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMPS200M1 XS200M GSEL1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMPS200M2 S200M G0B XS200M VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNS200M1 S200M GSEL1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMNS200M2 S200M G0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMPS200MB S200MB S200M VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNS200MB S200MB S200M VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1
XMNT2M R2M S2M FB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XMPT2M R2M S2MB FB VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNT200M CHA S200M FB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XMPT200M CHA S200MB FB VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1
XMNT1G DTOP GSEL1 FB VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1
XMPT1G DTOP G1B FB VDD sky130_fd_pr__pfet_g5v
