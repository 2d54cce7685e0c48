* erdix_cgm: constant-gm bias of Erdix, a 1:4 beta multiplier with Rb in res_high_po.
*   M1 (1 x W, diode through its cascode Mc1) and M2 (4 x W, source on Rb) share the gate u;
*   the PMOS mirror M3/M4 forces equal currents, so Vgs1 - Vgs2 = I Rb and gm1 = c / Rb.
*   ibias = 6 x I into the array's replica (the units run at 24 x I each), icas = 1 x I into
*   erdix_casbias. I = 41 uA at tt: 16.3 mA in the core.
* Why M1 is not a copy of the CS (L = 0.15 um at 42 uA/um): at that L and the 42 uA that the
* 0.4 mA budget leaves, dI/I = 4 Vos / Vov1 made the core current's mismatch sigma 34 %
* (8-24 mA over 10 samples at tt). M1 is W = 16 um, L = 1 um instead, in weak to moderate
* inversion: Vos is about 1 mV against I Rb = 76 mV; the core current's sigma is now 5.5 % at
* tt, of which the array's replica gives about 3 %. The units still track 1/Rb: gm x Rb stays
* within -10 %..+5 % of tt over the five corners, and the current moves less with temperature
* than with a long M1 in strong inversion (0.72 x tt at ss_cold and 1.5 x at ff_hot, against
* 0.62 x and 1.9 x with W = 8 um, L = 2 um).
* Cascodes on both sides keep every branch's Vds independent of VDD (without them the current
* moved 29 % over 1.62-1.98 V at tt; now 2-3 %). Both cascode pairs are self-biased by the branch
* current through a resistor (Rc on the NMOS side, Rp on the PMOS side): no extra current.
* Start-up: a weak always-on pull-up Ms1 and a sense device Ms2 on t form an inverter; while
* the loop carries no current, t = u = 0 V, s is high and Ms3 pulls the PMOS gate line down,
* by DC, whatever the VDD ramp rate. Once the loop runs t is near 0.9 V, Ms2 holds s at a few
* mV and Ms3 is off (about 1e-19 A); only Ms1's 0.3-2 uA remain.
* Supply current at tt: 2 x 41 uA (core) + 247 uA (ibias) + 41 uA (icas) + 1 uA = 0.37 mA.
* Junction areas follow the kit's finger rule: diffusion strips 0.29 um long, outer strips are
* sources (nf = 8: 4 drain and 5 source strips).
.subckt erdix_cgm ibias icas vdd vss
* --- NMOS core
* M1: W = 16 um (4 x 4 um), L = 1 um: gate area 16 um^2, Vth sigma 0.84 mV (kit: 3.4 mV um);
* at 41 uA it sits in weak to moderate inversion (Vgs about 0.73 V), which leaves the PMOS
* stack its headroom at 1.62 V.
XM1 a1 u vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* M2: 4 x M1 (K = 4) as four separate devices, each with its own mismatch draw.
XM2a a2 u nr vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2b a2 u nr vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2c a2 u nr vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2d a2 u nr vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Rb: res_high_po, w = 1 um, l = 4.5 um, about 1.8 kohm: sets I = 41 uA at tt (core current
* 16.2-16.3 mA); I Rb is about 76 mV.
XRb nr vss vss sky130_fd_pr__res_high_po w=1 l=4.5
* Mc1, Mc2: NMOS cascodes, gate t = u + I Rc. LVT, W = 4 um, so their Vgs is small and t
* (about 0.9 V) leaves the PMOS stack its headroom at 1.62 V; L = 0.5 um so that their sources
* (Vds of M1, M2: 0.15-0.25 V, above 4 kT/q in weak inversion) hardly move with VDD.
XMc1 u t a1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2a r t a2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2b r t a2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2c r t a2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2d r t a2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rc: res_high_po, w = 0.35 um, l = 3.5 um, about 4.4 kohm: I Rc (about 0.19 V) lifts the
* cascode gate t above u; carries the M1 branch current.
XRc t u vss sky130_fd_pr__res_high_po w=0.35 l=3.5
* --- PMOS mirror: pfet_01v8_lvt, because the regular pfet_01v8 needs Vsg of 1.1-1.25 V at
* these currents and would leave M2's cascode in triode at 1.62 V (ss_cold).
* M3, M4, M6: W = 48 um (8 x 6 um), L = 2 um: gate area 96 um^2 against the LVT PMOS's large
* Vth mismatch (kit: 10.9 mV um, 1.1 mV here), moderate inversion (Vsg 0.75-0.95 V over
* corners). W = 24 um put the PMOS cascodes 0.1-0.13 V below saturation at ff_hot, 1.62 V.
XM3 m3 q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM4 m4 q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* Mc3, Mc4: PMOS cascodes, gate r = q - I Rp, so M3 and M4 both sit at a Vsd of about I Rp plus
* the Vsg difference, whatever VDD: the loop's equal-current condition holds at any supply.
* Same W as M3/M4, L = 0.5 um (they only shield).
XMc3 t r m3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMc4 q r m4 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* Rp: res_high_po, w = 0.35 um, l = 4.5 um, about 5.4 kohm: the PMOS cascode bias, I Rp about
* 0.22 V at tt (0.29 V at ff_hot, where Mc4 then sits at the edge of saturation).
XRp q r vss sky130_fd_pr__res_high_po w=0.35 l=4.5
* M5/Mc5: ibias output, 6 x the unit (48 fingers of 6 um): 247 uA at tt into the array's
* replica; cascoded like M4, so the ratio holds with vbias (0.88-0.93 V) at any VDD.
XM5 m5 q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=2 nf=48 ad=41.76 as=43.5 pd=301.92 ps=314.5
XMc5 ibias r m5 vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=0.5 nf=48 ad=41.76 as=43.5 pd=301.92 ps=314.5
* M6: icas output, 1 x the unit (41 uA at tt) into erdix_casbias. Not cascoded: vcas is
* 1.17-1.37 V, which leaves no room for a cascode at 1.62 V (at ss_hot and ff_hot at 1.62 V it
* sags 8-15 %, which only lowers x_k a little).
XM6 icas q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* --- Start-up (DC, no capacitive coupling)
* Ms1: weak always-on pull-up, W = 0.42 um, L = 8 um: 0.3-2 uA; a regular pfet_01v8 so that
* it stays weak at ff_hot.
XMs1 s vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Ms2: sense device on t (0.9 V in operation, 0 V with no current): W = 1 um, L = 0.15 um
* sinks tens of times Ms1's current in operation, so s sits at a few mV.
XMs2 s t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ms3: pulls the PMOS gate line r to ground while s is high: the PMOS turn on and feed M1,
* and the loop leaves the zero-current state within about 50 ns. W = 1 um, L = 0.5 um: strong
* with s at 1-1.6 V; off in operation (gate at a few mV).
XMs3 r s vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends erdix_cgm
