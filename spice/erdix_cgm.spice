* ------------------------------------------------------------------------------------------
* erdix_cgm.spice  Erdix constant-gm bias, cascoded beta multiplier
* ------------------------------------------------------------------------------------------
.subckt erdix_cgm ibias icas ishift vcas pd vdd vss

* ------------------------------------------------------------------------------------------
* NMOS core
* ------------------------------------------------------------------------------------------

* M1 diode through Mc1
* 16/1 in weak to moderate inversion: Vos about 1 mV against I Rb = 76 mV
XM1     a1    u     vss   vss   sky130_fd_pr__nfet_01v8      w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* M2, K = 4
* four copies of M1, each with its own mismatch draw
XM2a    a2    u     nr    vss   sky130_fd_pr__nfet_01v8      w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2b    a2    u     nr    vss   sky130_fd_pr__nfet_01v8      w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2c    a2    u     nr    vss   sky130_fd_pr__nfet_01v8      w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2d    a2    u     nr    vss   sky130_fd_pr__nfet_01v8      w=16 l=1 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* about 1.8 kohm: I = 41 uA at tt
XRb     nr    vss   vss         sky130_fd_pr__res_high_po    w=1 l=4.5

* NMOS cascodes
* LVT 4/0.5: t near 0.9 V leaves the PMOS stack its headroom at 1.62 V
XMc1    u     t     a1    vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2a   r     t     a2    vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2b   r     t     a2    vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2c   r     t     a2    vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2d   r     t     a2    vss   sky130_fd_pr__nfet_01v8_lvt  w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* about 4.4 kohm: I Rc (about 0.19 V) lifts t above u
XRc     t     u     vss         sky130_fd_pr__res_high_po    w=0.35 l=3.5

* ------------------------------------------------------------------------------------------
* PMOS mirror
* ------------------------------------------------------------------------------------------

* The mirror is LVT because a regular pfet_01v8 needs a Vsg of 1.1-1.25 V here and would
* leave M2's cascode in triode at 1.62 V.

* M3, M4
* 48/2: 96 um^2 against the LVT PMOS's Vth mismatch
XM3     m3    q     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=48 l=2 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9
XM4     m4    q     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=48 l=2 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9

* PMOS cascodes
* W of M3, short L: they only shield
XMc3    t     r     m3    vdd   sky130_fd_pr__pfet_01v8_lvt  w=48 l=0.5 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9
XMc4    q     r     m4    vdd   sky130_fd_pr__pfet_01v8_lvt  w=48 l=0.5 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9

* about 5.4 kohm: I Rp about 0.22 V of cascode bias
XRp     q     r     vss         sky130_fd_pr__res_high_po    w=0.35 l=4.5

* ------------------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------------------

* ibias to the array replica
* 6 x M3 (48 fingers): 247 uA at tt
XM5     m5    q     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=288 l=2 nf=48
+ ad=41.76 as=43.5 pd=301.92 ps=314.5
XMc5    ibias r     m5    vdd   sky130_fd_pr__pfet_01v8_lvt  w=288 l=0.5 nf=48
+ ad=41.76 as=43.5 pd=301.92 ps=314.5

* icas to erdix_casbias
* It enters the casbias stack between its two devices, at 0.2-0.5 V, so it keeps 1.1-1.7 V of
* Vds and stays in saturation at every corner, uncascoded.
* 3 x M3: three unit currents for the triode CS replica
XM6     icas  q     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=144 l=2 nf=24
+ ad=20.88 as=22.62 pd=150.96 ps=163.54

* ishift to the top of the casbias stack
* It has only vdd - vcas (0.07-0.6 V) and runs in triode. Its current falls as vcas nears vdd,
* which holds vcas below the rail, and rises with vdd.
* 2 x M3: pulls vcas back up within tens of ns after a wake-up
XM8     ishift q    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=96 l=2 nf=24
+ ad=13.92 as=15.08 pd=102.96 ps=111.54

* ------------------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------------------

* The start-up acts by DC, never by coupling, so it works at any VDD ramp rate.

* pull-up, off in power-down
* 0.42/8 regular pfet: 0.3-2 uA, still weak at ff_hot
XMs1    s     pd    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense on t
* 1/0.15: sinks tens of times Ms1's current, so s sits at a few mV in operation
XMs2    s     t     vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector on the PMOS gate line
* 0.42/2: weak, so the loop leaves zero current without overshoot; off in operation
XMs3    r     s     vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=2
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------------------
* vcas interlock
* ------------------------------------------------------------------------------------------

* While vcas is still low after a fast supply ramp or a wake-up, ibias would drive vbias to
* the rail and the units would follow vcas up to twice their current. One finger of each
* casbias stack device, on vcas, holds vbias at vss until it sinks more than a quarter of a
* unit current.

* a quarter of a unit current: releases with vcas about 0.2-0.4 V below its level
XM7     h     q     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=12 l=2 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* one finger each of the casbias Mc and Mt
XMdc    h     vcas  hn    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdt    hn    vcas  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.18
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbias hold
* 2/0.15: sinks the whole ibias at about 0.1 V
XMh     ibias h     vss   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------------------

* pd pull-up
* 0.42/8: an open pd pin leaves the driver off; 0.3-2 uA only while pd is driven low
XMpu    pd    vss   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42 l=8
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* pd inverter
XMin    pdb   pd    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip    pdb   pd    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.26 ps=2.26

* zero-current hold: PMOS gate line at vdd, NMOS gate line at vss
XMq     q     pdb   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu     u     pd    vss   vss   sky130_fd_pr__nfet_01v8      w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* injector held off
XMss    s     pd    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbias to vss
* 2/0.15: about 0.5 kohm against the 6.6 pF of vbias and the unit gates
XMvb    ibias pd    vss   vss   sky130_fd_pr__nfet_01v8      w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends erdix_cgm
