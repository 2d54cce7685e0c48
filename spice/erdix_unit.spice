* erdix_unit: one of the 16 equal segments of the Erdix cascode array.
*   rfin --Cc-- g -- CS (nfet_01v8) -- x -- cascode (nfet_01v8, gate vcas) -- rfout
*   vbias -- select switch (transmission gate, on when en = 1) -- s -- Riso -- g
*   g -- weak pull-down (on when en = 0) -- vss;   en -- local inverter -- en_b
* Off unit: the select switch opens, so no unit draws DC from vbias (vbias does not move with
* the code); the weak pull-down holds g at 0 V DC, so the CS is off; the cascode gate stays on
* vcas, so an off cell sees the same drain stress as an on cell.
* Junction areas and perimeters follow the kit's finger rule: drain and source strips 0.29 um
* long, nf = 4 puts 2 drain strips inside and 3 source strips (two outside).
.subckt erdix_unit rfin rfout vbias vcas en vdd vss
* Cc: 10 x 10 um cap_mim_m3_1, about 206 fF at tt, about 9 times the 23 fF at g (CS gate with
* Miller, switch, pull-down and Riso), so the input divider k = Cc/(Cc+Cg) is about 0.9.
* Top plate (first terminal) on the gate, bottom plate on rfin, where its parasitic is
* driven from the 50 ohm side and is counted in the rfin wire load of the array.
XCc g rfin sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* CS: W = 4 x 6 um, L = 0.15 um: gm about 7.4 mS at 1 mA at tt (plan: >= 5.3 mS), so the
* gain keeps its margin at ss_hot and after extraction; nearer moderate inversion, so its
* Vdsat (headroom at 1.62 V) and its current's rise where mobility falls stay small;
* minimum L for fT (about 60 GHz here).
XMcs x g vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* Cascode: W = 4 x 8 um, L = 0.15 um: 4/3 of the CS, so its Vdsat at the 2 mA peak stays near
* 0.2 V (headroom at 1.62 V) and its gm takes most of the CS current against the CS's own
* output conductance (current transfer a); drains inside, so rfout sees two strips a unit.
XMcas rfout vcas x vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* Select switch: a small transmission gate. It carries no DC, only passes vbias (about 0.9 V),
* so it may be weak, but it must stay on: at ss_cold (1.62 V, -40 C) both halves of a regular
* gate sit below threshold and the unit gates settled with a 250 ns time constant. The PMOS
* half is LVT (0.42/0.35, its shortest L): the idle bench's kick then settles in 105-144 ns
* at every corner (409 ns at ss_cold before).
XMsn s en vbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsp s en_b vbias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Riso: res_high_po, w = 0.35 um, l = 19 um, about 20 kohm: isolates the gate from the switch
* and vbias at RF (20 kohm against the gate node's 0.5 kohm), 3 ns with Cc (settles well
* inside the 60 ns of the compression bench).
XRiso s g vss sky130_fd_pr__res_high_po w=0.35 l=19
* Weak pull-down: W = 0.42 um, L = 4 um, about 30 kohm on: holds g at 0 V DC in an off unit
* (its job is DC only), and is weak so that an off unit's Cc does not become a shunt
* capacitor at rfin (S11 at low codes).
XMpd g en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Local enable inverter: minimum devices; the pins draw no static current.
XMin en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends erdix_unit
