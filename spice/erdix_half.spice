* ------------------------------------------------------------------------------------------
* erdix_half.spice  Half of one Erdix gain segment
* ------------------------------------------------------------------------------------------
.subckt erdix_half rfin rfout s vcas vss

* Input coupling
* 7.05 x 7.85 um: 116 fF, k = 0.87 against the gate and its drawn straps
XCc     g     rfin  sky130_fd_pr__cap_mim_m3_1  w=7.05 l=7.85

* Gate isolation
* 20 kohm against about 1 kohm of gate node at 1.9 GHz
XRiso   s     g     vss  sky130_fd_pr__res_high_po  w=0.35 l=19

* Common source and cascode
* half of 24/0.15: two 6 um fingers, gm 3.7 mS at 0.5 mA
XMcs    x     g     vss   vss  sky130_fd_pr__nfet_01v8  w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* 4/3 of the CS: Vdsat near 0.2 V at the peak current
XMcas   rfout vcas  x     vss  sky130_fd_pr__nfet_01v8  w=16 l=0.15 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends erdix_half
