* wells_stray: a continuation line that the netlister never writes
* ---------------------------------------------------------------------------
* wells_stray.spice: a line outside every subcircuit
* ---------------------------------------------------------------------------
.subckt wells_probe TW TG
XLW TW W wells_link
XLG TG G wells_link
.ends wells_probe
+ W=2
