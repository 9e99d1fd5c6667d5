* wells_nested: three levels of the project's own subcircuits
* ---------------------------------------------------------------------------
* wells_nested.spice: hierarchical names of inner nets and ports
* ---------------------------------------------------------------------------
.subckt wells_leaf P Q VSS
XM1 P N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1
XM2 N Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1
.ends wells_leaf

.subckt wells_mid A B VSS
XL1 A M VSS wells_leaf
XL2 M B VSS wells_leaf
.ends wells_mid

.subckt wells_top IN OUT VSS
XMID IN T VSS wells_mid
XL3 T OUT VSS wells_leaf
.ends wells_top
