* ------------------------------------------------------------------------------------------
* erdix_half.spice  Half of one Erdix gain segment
* ------------------------------------------------------------------------------------------
.subckt erdix_half rfin rfout s vcas vss

* Input coupling
* 7.05 x 11.2 um: 163 fF, k about 0.87 against the gate and its drawn wiring
XCc     g     rfin  sky130_fd_pr__cap_mim_m3_1  w=7.05 l=11.2

* Gate isolation
* 20 kohm against about 1 kohm of gate node at 1.9 GHz
XRiso   s     g     vss  sky130_fd_pr__res_high_po  w=0.35 l=19

* Common source and cascode
* half of 24/0.15: two 6 um fingers, gm 3.7 mS at 0.5 mA
XMcs    x     g     vss   vss  sky130_fd_pr__nfet_01v8  w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* thick oxide for the drain's peaks; two 24 um fingers, 4 x the CS, for its Vdsat hot at 1.62 V
XMcas   rfout vcas  x     vss  sky130_fd_pr__nfet_g5v0d10v5  w=48 l=0.5 nf=2
+ ad=6.96 as=13.92 pd=48.58 ps=97.16

* Local vcas decoupling
* 8 x 20 um, about 0.33 pF at each cascode: the thick cascode's larger Cgs would otherwise
* move vcas with x and cost about 0.5 dB of gain
XCv     vss   vcas  sky130_fd_pr__cap_mim_m3_1  w=8 l=20

.ends erdix_half
