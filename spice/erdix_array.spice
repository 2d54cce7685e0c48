* erdix_array: the drawn core of Erdix. 16 separate erdix_unit instances (never m = 16: copies
* made with m share one mismatch draw) on one shared drain rfout, and the replica mirror that
* turns the constant-gm current ibias into the common-source gate bias vbias.
.include erdix_unit.spice
.subckt erdix_array rfin rfout vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+ en12 en13 en14 en15 vdd vss
Xu0  rfin rfout vbias vcas en0  vdd vss erdix_unit
Xu1  rfin rfout vbias vcas en1  vdd vss erdix_unit
Xu2  rfin rfout vbias vcas en2  vdd vss erdix_unit
Xu3  rfin rfout vbias vcas en3  vdd vss erdix_unit
Xu4  rfin rfout vbias vcas en4  vdd vss erdix_unit
Xu5  rfin rfout vbias vcas en5  vdd vss erdix_unit
Xu6  rfin rfout vbias vcas en6  vdd vss erdix_unit
Xu7  rfin rfout vbias vcas en7  vdd vss erdix_unit
Xu8  rfin rfout vbias vcas en8  vdd vss erdix_unit
Xu9  rfin rfout vbias vcas en9  vdd vss erdix_unit
Xu10 rfin rfout vbias vcas en10 vdd vss erdix_unit
Xu11 rfin rfout vbias vcas en11 vdd vss erdix_unit
Xu12 rfin rfout vbias vcas en12 vdd vss erdix_unit
Xu13 rfin rfout vbias vcas en13 vdd vss erdix_unit
Xu14 rfin rfout vbias vcas en14 vdd vss erdix_unit
Xu15 rfin rfout vbias vcas en15 vdd vss erdix_unit
* Replica mirror, 1/4 of a unit: one 6 um finger of the CS under one 8 um finger of the
* cascode, the cascode gate on the same vcas, so its x node sits where the units' do and the
* unit current is 4 x ibias. Diode-connected from the cascode drain to the CS gate (a
* low-voltage cascode mirror): vbias is about 0.97 V at tt, which leaves the replica cascode
* about 0.5 V of Vds.
XMrcs xr vbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrcas vbias vcas xr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vbias decoupling: 30 x 30 um cap_mim_m3_1, about 1.8 pF. With 16 x Riso it keeps the RF
* that leaks back from the gates off vbias (corner at about 0.4 MHz with 20 kohm / 16).
XCvb vbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Wire loads estimated before layout (removed once the core is drawn and extracted):
* rfin strap over the array plus 16 MIM bottom plates (about 4 fF each) to substrate;
* rfout strap, two wide metal-4/5 lines along the array.
Cwrfin rfin vss 110f
Cwrfout rfout vss 60f
.ends erdix_array
