* STAND-IN, not a design: ideal vcas
.subckt erdix_casbias icas vcas vdd vss
Rc icas vss 10k
Vc vcas vss 1.3
.ends erdix_casbias
