* ------------------------------------------------------------------------------------------
* erdix_casbias.spice  Erdix cascode gate bias vcas
* ------------------------------------------------------------------------------------------
.subckt erdix_casbias icas ishift vcas pd vdd vss

* Replica stack
* vcas = Vgs(Mc) + Vds(Mt), so x_k = vcas - Vgs(unit cascode) follows the CS overdrive through
* Mt. icas enters between the two devices, so its mirror device keeps 1.1-1.7 V of Vds, and Mc
* runs on ishift alone. ishift falls as vcas nears vdd, which holds vcas 0.07-0.6 V below vdd.
* the unit cascode's device and L in nine minimum fingers: near the unit's current density,
* and strong enough to bring vcas back within tens of ns after a wake-up pulls it low
XMc     ishift ishift icas vss   sky130_fd_pr__nfet_g5v0d10v5 w=3.78 l=0.5 nf=9
+ ad=0.61 as=0.73 pd=7.10 ps=8.52
* short triode CS replica: its Vds follows the CS overdrive
XMt     icas  ishift nf    vss   sky130_fd_pr__nfet_01v8      w=1.26 l=0.18 nf=3
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* stack cut in power-down
* 12/0.15: a few mV at icas and ishift, a small part of x_k's margin
XMf     nf    pdb   vss   vss   sky130_fd_pr__nfet_01v8      w=12 l=0.15 nf=3
+ ad=2.32 as=2.32 pd=17.16 ps=17.16

* Output filter
* about 1.15 kohm: 8 MHz low-pass with the 17.3 pF on vcas, on the stack and mirror noise
XRf     ishift vcas vss         sky130_fd_pr__res_high_po    w=2 l=6
* about 1 pF; the rest of the vcas decoupling sits in the drawn core
XCd     vcas  vss               sky130_fd_pr__cap_mim_m3_1   w=22 l=22

* ------------------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------------------

* pd inverter
XMin    pdb   pd    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip    pdb   pd    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* vcas to vdd
* The cascodes then hold about 0 V and the replica conducts from the first ns of a wake-up.
* 2/0.15: about 1 kohm against 6.7 pF
XMvp    vcas  pdb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends erdix_casbias
