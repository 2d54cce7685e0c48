* ------------------------------------------------------------------------------------------
* erdix_term.spice  Erdix shunt input termination at rfin
* ------------------------------------------------------------------------------------------
.subckt erdix_term rfin vss

* Termination
* 6/5.85 um: about 47 ohm at tt, 27 C, wide for a small CD error
XR1     rfin  vss   sky130_fd_pr__res_generic_po  w=6 l=5.85

.ends erdix_term
