* wells_cut: a netlist cut off in the middle of a device line
* ---------------------------------------------------------------------------
* wells_cut.spice: the subcircuit has no .ends
* ---------------------------------------------------------------------------
.subckt wells_probe TW TG
XLW TW W wells_link
XLG TG
