* ------------------------------------------------------------------------------------------
* erdix_array.spice  Erdix core: 16 segments and the bias replica
* ------------------------------------------------------------------------------------------
.include erdix_unit.spice

.subckt erdix_array rfin rfout vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+ en12 en13 en14 en15 vdd vss

* Segments
* Separate instances, never m = 16: copies made with m share one mismatch draw.
Xu0    rfin  rfout vbias vcas  en0   vdd   vss   erdix_unit
Xu1    rfin  rfout vbias vcas  en1   vdd   vss   erdix_unit
Xu2    rfin  rfout vbias vcas  en2   vdd   vss   erdix_unit
Xu3    rfin  rfout vbias vcas  en3   vdd   vss   erdix_unit
Xu4    rfin  rfout vbias vcas  en4   vdd   vss   erdix_unit
Xu5    rfin  rfout vbias vcas  en5   vdd   vss   erdix_unit
Xu6    rfin  rfout vbias vcas  en6   vdd   vss   erdix_unit
Xu7    rfin  rfout vbias vcas  en7   vdd   vss   erdix_unit
Xu8    rfin  rfout vbias vcas  en8   vdd   vss   erdix_unit
Xu9    rfin  rfout vbias vcas  en9   vdd   vss   erdix_unit
Xu10   rfin  rfout vbias vcas  en10  vdd   vss   erdix_unit
Xu11   rfin  rfout vbias vcas  en11  vdd   vss   erdix_unit
Xu12   rfin  rfout vbias vcas  en12  vdd   vss   erdix_unit
Xu13   rfin  rfout vbias vcas  en13  vdd   vss   erdix_unit
Xu14   rfin  rfout vbias vcas  en14  vdd   vss   erdix_unit
Xu15   rfin  rfout vbias vcas  en15  vdd   vss   erdix_unit

* Bias replica
* one 6 um CS finger: a quarter unit at 4 x ibias
XMrcs   xr    vbias vss   vss   sky130_fd_pr__nfet_01v8  w=6 l=0.15
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
* diode from the cascode drain. Its Vds is only vbias - x (0.3-0.5 V), so it runs at 3/4 of
* the unit cascode's current density, which brings xr within 15 mV of the units' x.
XMrcas  vbias vcas  xr    vss   sky130_fd_pr__nfet_g5v0d10v5  w=32 l=0.5 nf=2
+ ad=4.64 as=9.28 pd=32.58 ps=65.16

* vbias decoupling
* 1.8 pF: 47 ohm at 1.9 GHz against 20 kohm of Riso, so leaked gate RF stays off vbias
XCvb    vbias vss   sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* vcas decoupling, at both ends of each row
* 0.72 pF each, 5.7 pF in all, beside the 10.5 pF of the half-cells' own MIMs: 5.2 ohm at
* 1.9 GHz, every cascode gate within 7.4 um of drawn line from a MIM
* Top plate on vss, bottom plate on the row's vcas line.
XCvl0   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4
XCvl1   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4
XCvl2   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4
XCvl3   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4
XCvr0   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4
XCvr1   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4
XCvr2   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4
XCvr3   vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=15 l=23.4

.ends erdix_array
