* wells_probe: an n-well net W and a pocket net G, each behind a link from a port
* ---------------------------------------------------------------------------
* wells_probe.spice: naming netlist of the hand-drawn probe cell
* ---------------------------------------------------------------------------
.subckt wells_probe TW TG
XLW TW W wells_link
XLG TG G wells_link
.ends wells_probe
