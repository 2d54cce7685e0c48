* STAND-IN, not a design: ideal currents
.subckt erdix_cgm ibias icas vdd vss
Ib vdd ibias 250u
Ic vdd icas 50u
.ends erdix_cgm
