* ------------------------------------------------------------------------------------------
* erdix_unit.spice  One Erdix gain segment: two halves and select
* ------------------------------------------------------------------------------------------
.include erdix_half.spice

.subckt erdix_unit rfin rfout vbias vcas en vdd vss

* Halves, placed point-symmetric in the array
Xa      rfin  rfout s     vcas  vss  erdix_half
Xb      rfin  rfout s     vcas  vss  erdix_half

* Select switch
* Carries no DC. The PMOS half is LVT because both halves of a regular gate sit below
* threshold at 1.62 V and -40 C, and the gates then settle in 250 ns.
XMsn    s     en    vbias vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsp    s     en_b  vbias vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Off-state pull-down
* about 30 kohm: DC only, so an off unit's Cc is no shunt at rfin
XMpd    s     en_b  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=4
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Enable inverter
XMin    en_b  en    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip    en_b  en    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends erdix_unit
