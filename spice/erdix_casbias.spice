* ------------------------------------------------------------------------------------------
* erdix_casbias.spice  Erdix cascode gate bias vcas
* ------------------------------------------------------------------------------------------
.subckt erdix_casbias icas vcas vdd vss

* Replica stack
* unit cascode's L, 2.4 x its current density: part of x_k's margin
XMc     icas  icas  n     vss   sky130_fd_pr__nfet_01v8      w=0.6 l=0.15
+ ad=0.17 as=0.17 pd=1.78 ps=1.78
* short triode CS replica: its Vds follows the CS overdrive
XMt     n     icas  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output filter
* about 2.3 kohm: 10 MHz low-pass with the 6.7 pF on vcas, on the stack and mirror noise
XRf     icas  vcas  vss         sky130_fd_pr__res_high_po    w=1 l=6
* about 1 pF; the other 5.7 pF on vcas sit in the drawn core, beside the rows
XCd     vcas  vss               sky130_fd_pr__cap_mim_m3_1   w=22 l=22

.ends erdix_casbias
