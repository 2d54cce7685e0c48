* erdix_term: shunt input termination of Erdix at rfin.
* One res_generic_po bar (48.2 ohm/sq at tt) from rfin to vss. The value is centred near
* 47 ohm at 27 C, not 50 ohm, because res_generic_po reads +15 % at the high corner and
* +7 % at 110 C, and the rfin capacitance (units, MIM bottom plates, strap) lowers S11 further
* at 2.1 GHz (design review m2).
.subckt erdix_term rfin vss
* w = 6 um: wide enough for the 0.2 mA RF peak current and for a low relative CD error
* (the poly CD loss counts four times over w); l = 5.85 um gives about 47 ohm at tt, 27 C.
XR1 rfin vss sky130_fd_pr__res_generic_po w=6 l=5.85
.ends erdix_term
