# Erdix design

## 1. Overview and block diagram

Erdix is a programmable-gain PA driver for the transmitter of an NB-IoT radio chip on SKY130.
It runs at 1.9 GHz and sits between the on-chip modulator (50 ohm source) and an external power
amplifier (50 ohm load through an off-chip choke and L-match). The gain stage is one
single-ended cascode, split into 16 equal segments that share one drain. Sixteen static
thermometer enable pins switch the segments, and code N is N pins high. A constant-gm beta
multiplier biases the common-source gates through a replica mirror, and a replica stack sets
the cascode gate voltage vcas. The common-source devices are thin-oxide nfet_01v8 and the
cascodes thick-oxide nfet_g5v0d10v5, which holds the drain's peaks at full swing and into a
mismatched load (section 12). Pin pd high holds both bias blocks at zero current and turns
every segment off (section 10).

```
 vdd ───────┬──────────────────────────────────────────────────┐
            │                                                  │ choke Lch (board)
  erdix_cgm ┤ ibias ─► replica mirror ─ vbias ───────────┐     │
    ▲       │ icas, ishift ─► erdix_casbias ─ vcas ─┐    │     │
 pd ┴──────────────────────┘                        ▼    ▼     │
 rfin ──┬──────────────────────────────────►  erdix_array ─────┴── rfout ── board: Cp, DC block,
        │                                   16 x erdix_unit                 Lm, 50 ohm load
   erdix_term                               en0 .. en15 (drawn core)

 erdix_unit k   vbias ─ select switch (on when en_k) ─ s ─┬─ erdix_half a ─┬─ rfout
                                                          └─ erdix_half b ─┘
                s ─ weak pull-down (on when en_k = 0) ─ vss
                en_k ─ inverter ─ en_b_k
 erdix_half     rfin ─ Cc ─ g ─ CS ─ x ─ cascode (gate vcas) ─ rfout
                s ─ Riso ─ g ;  vcas ─ local MIM ─ vss
```

The top subcircuit `erdix` has the ports below.

| Port | Direction | Function |
|---|---|---|
| rfin | in | RF input from a 50 ohm source, DC at 0 V through the termination |
| rfout | out | shared cascode drain, DC fed by the off-chip choke |
| en0 .. en15 | in | static thermometer enables, 1.8 V CMOS, code N = N pins high |
| pd | in | power-down, 1.8 V CMOS, high = off; a weak pull-up holds an open pin high |
| vdd | supply | 1.62-1.98 V |
| vss | supply | ground, also the RF ground |

Each block is one hand-written SPICE file in `spice/`, as listed below.

| File | Block |
|---|---|
| erdix.spice | top level, instantiates the four leaves |
| erdix_term.spice | shunt input termination |
| erdix_array.spice | 16 unit instances, replica mirror and vbias decoupling (the drawn core) |
| erdix_unit.spice | one segment: two half-cells, select switch, pull-down, enable inverter |
| erdix_half.spice | half a segment: Cc, Riso, CS, cascode and its local vcas MIM |
| erdix_cgm.spice | constant-gm beta multiplier with start-up, vcas interlock and power-down switches |
| erdix_casbias.spice | cascode gate bias vcas, with its power-down switches |

The sign-off configuration supplies the four leaves (erdix_term, erdix_array, erdix_cgm,
erdix_casbias) from their own files, so `erdix.spice` includes none of them. The array file
includes the unit, and the unit includes the half-cell.

The figures of sections 2 to 4 were measured on the schematic of the first cut, in which each
unit was still one cell, except those given for the half-cell.

Every FET carries its junction areas and perimeters by the kit's finger rule. Drain and source
strips are 0.29 um long, and the outer strips are sources (nf = 4 gives 2 drain strips inside
and 3 source strips, nf = 8 gives 4 drain and 5 source strips).

## 2. Gain segment and array

### 2.1 Segment

Each of the 16 segments is two half-cells and their shared select logic. A half-cell couples
rfin to its own gate g through Cc, and its common-source device drives node x under a cascode
whose gate sits on vcas and whose drain is rfout. The switched bias node s feeds both halves'
gates through their own isolation resistors Riso. The two halves of a unit are placed
point-symmetric about the centre of the drawn core, so every unit's centroid, and with it every
code's, is the array centre. In the schematic each half draws its own mismatch, as it does in
the layout.

An enabled unit passes vbias through its select switch (a transmission gate) to s. In an off
unit the switch opens, so no unit draws DC from vbias and vbias does not move with the code.
The weak pull-down then holds s, and through the resistors both gates, at 0 V DC, so the CS
devices are off. The cascode gates stay on vcas, so an off cell sees the same drain stress as
an on cell. Each unit inverts its own enable, and the pins draw no static current.

The half-cell's devices and the reasons for their sizes are given below.

| Device | Size | Reason |
|---|---|---|
| Cc | cap_mim_m3_1, 7.05 x 11.2 um (163 fF) | half of the unit's input divider k = Cc/(Cc + Cg), about 0.87 against the gate, the thick cascode's load on x and the drawn wiring (section 12.2) |
| Riso | res_high_po, 0.35 x 19 um (20 kohm) | isolates the gate from the switch and vbias at RF, against about 1 kohm of gate node at 1.9 GHz |
| CS | nfet_01v8, 12/0.15, two 6 um fingers | half of the unit's 24/0.15, gm 3.7 mS at 0.5 mA |
| cascode | nfet_g5v0d10v5, 48/0.5, two 24 um fingers | thick oxide for the drain's peaks (section 12); four times the CS's width, so its Vdsat at the hot corners' peak current leaves compression its margin at 1.62 V; rfout on the middle diffusion |
| Cv | cap_mim_m3_1, 8 x 20 um (0.33 pF), vcas to vss | local RF ground of the cascode's gate, against its 60 fF of Cgs (section 12.2) |

Cc's top plate is on the gate and its bottom plate on rfin, where its parasitic is driven from
the 50 ohm side. The CS runs at minimum L for fT
(about 60 GHz here). Its gm keeps the gain's margin at ss_hot and after extraction, and near
moderate inversion its Vdsat and the rise of its current where mobility falls stay small. The
cascode's gm takes most of the CS current against the CS's own output conductance (the current
transfer a). Until the thick-oxide cascode of section 12, the cascode was an nfet_01v8 of
16/0.15 in two 8 um fingers and Cc was 7.05 x 7.85 um (116 fF). In the first cut each unit was one cell, with Cc 10 x 10 um (about 206 fF against
about 23 fF at the gate), a CS of 24/0.15 and a cascode of 32/0.15, each in four fingers. Its
gm was about 7.4 mS at 1 mA at tt.

The unit's own devices are listed below.

| Device | Size | Reason |
|---|---|---|
| select switch, NMOS | nfet_01v8, 0.42/0.15 | carries no DC, only passes vbias |
| select switch, PMOS | pfet_01v8_lvt, 0.42/0.35 | LVT and its shortest L, so the switch stays on at 1.62 V and -40 C |
| pull-down | nfet_01v8, 0.42/4 (about 30 kohm on) | holds s at 0 V DC in an off unit, weak so that an off unit's Cc is no shunt at rfin |
| inverter | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | minimum devices |

The select switch may be weak because it carries no DC, but it must stay on. At ss_cold
(1.62 V, -40 C) both halves of a regular transmission gate sit below threshold, and the unit
gates then settled with a 250 ns time constant. With the LVT PMOS half the idle bench's kick
settles in 105-144 ns at every corner (409 ns at ss_cold before). A strong pull-down would turn
every off unit's Cc into a shunt capacitor at rfin and cost S11 at low codes.

### 2.2 Array

The array instantiates the 16 units separately, never with m = 16, because copies made with m
share one mismatch draw. A replica mirror of a quarter unit turns the constant-gm current ibias
into the CS gate bias vbias. It is one 6 um CS finger under a thick-oxide cascode of 32 um,
with its cascode gate on the same vcas, so its x node sits where the units' x nodes sit and the
unit current is 4 x ibias. It is diode-connected from the cascode drain to the CS gate (a
low-voltage cascode mirror). vbias is about 0.91 V at tt, which leaves the replica cascode
about 0.5 V of Vds.

The array's devices are listed below.

| Device | Size | Reason |
|---|---|---|
| Xu0 .. Xu15 | 16 x erdix_unit | separate instances for separate mismatch draws |
| replica CS | nfet_01v8, 6/0.15 | one CS finger, a quarter unit |
| replica cascode | nfet_g5v0d10v5, 32/0.5, two 16 um fingers | gate on vcas. Its drain is vbias, so it has only 0.3-0.5 V of Vds; at 3/4 of the units' current density its x sits within 15 mV of theirs (section 12.3) |
| vbias decoupling | cap_mim_m3_1, 30 x 30 um (about 1.8 pF) | 47 ohm at 1.9 GHz against 20 kohm of Riso, so the RF that leaks back from the gates stays off vbias |
| vcas decoupling | 8 x cap_mim_m3_1, 15 x 23.4 um (0.72 pF each, 5.7 pF in all) | one at each end of every row, beside the 32 half-cells' own 0.33 pF (10.5 pF): 5.2 ohm at 1.9 GHz in all, every cascode gate within 7.4 um of drawn line from a MIM (section 8.3) |

ibias enters the array at the replica's drain on its own wire, and the units' vbias rail is
taken from the replica's gate. No DC flows along the rail that the select switches tap, so
every unit sees the replica's own gate voltage whatever its place on the rail (section 8.4).

Before the core was drawn the schematic carried estimated wire loads of 110 fF at rfin and
60 fF at rfout. They were removed once the core was drawn, and every run now simulates the
array from its extraction (section 8).

## 3. Constant-gm bias

erdix_cgm is a 1:4 beta multiplier with Rb in res_high_po. M1 (1 x W, a diode through its
cascode Mc1) and M2 (4 x W, its source on Rb) share the gate u. The PMOS mirror M3/M4 forces
equal currents, so Vgs1 - Vgs2 = I Rb and gm1 = c / Rb. The output ibias = 6 x I feeds the
array's replica, so the units run at 24 x I each, and icas = 3 x I feeds erdix_casbias.
I is 41 uA at tt, which gives 16.3 mA in the core.

M1 is not a copy of the CS. At L = 0.15 um and the 42 uA that the 0.4 mA budget leaves,
dI/I = 4 Vos / Vov1 made the core current's mismatch sigma 34 % (8-24 mA over 10 samples at tt).
M1 is 16/1 instead, in weak to moderate inversion, where Vos is about 1 mV against I Rb = 76 mV.
The core current's sigma is now 5.5 % at tt, of which the array's replica gives about 3 %. The
units still track 1/Rb, and gm x Rb stays within -10 %..+5 % of tt over the five corners. The
current moves less with temperature than with a long M1 in strong inversion (0.72 x tt at
ss_cold and 1.5 x at ff_hot, against 0.62 x and 1.9 x with M1 at 8/2).

Cascodes on both sides keep every branch's Vds independent of VDD. Without them the current
moved 29 % over 1.62-1.98 V at tt, and with them 2-3 %. Both cascode pairs are self-biased by
the branch current through a resistor (Rc on the NMOS side, Rp on the PMOS side), so they cost
no extra current. The PMOS mirror is LVT, because a regular pfet_01v8 needs a Vsg of
1.1-1.25 V at these currents and would leave M2's cascode in triode at 1.62 V (ss_cold).

The start-up acts by DC, whatever the VDD ramp rate. A weak pull-up Ms1, on while pd is low,
and a sense device Ms2 on t form an inverter. While the loop carries no current, t = u = 0 V, s is high and
Ms3 pulls the PMOS gate line r down, so the PMOS turn on and feed M1, and the loop leaves the
zero-current state. Ms3 is weak (0.42/2), so the loop then rises to its operating point from
below, without overshoot (section 10.3). Once the loop runs, t is near 0.9 V, Ms2 holds s at a
few mV and Ms3 is off (about 1e-19 A). Only Ms1's 0.3-2 uA remain.

The supply current at tt is 2 x 41 uA (core) + 247 uA (ibias) + 132 uA (icas) + 82 uA
(ishift) + 10 uA (the interlock of section 10.4) + 1 uA = 0.55 mA.

The devices of erdix_cgm are listed below.

| Device | Size | Reason |
|---|---|---|
| M1 | nfet_01v8, 16/1, 4 x 4 um | 16 um^2 of gate, Vth sigma 0.84 mV (kit: 3.4 mV um). At 41 uA it is in weak to moderate inversion (Vgs about 0.73 V), which leaves the PMOS stack its headroom at 1.62 V |
| M2a .. M2d | nfet_01v8, 4 x 16/1 | K = 4 as four separate devices, each with its own mismatch draw |
| Rb | res_high_po, 1 x 4.5 um (about 1.8 kohm) | sets I = 41 uA at tt (core current 16.2-16.3 mA), I Rb about 76 mV |
| Mc1, Mc2a .. Mc2d | nfet_01v8_lvt, 4/0.5 | gate t = u + I Rc. LVT and narrow, so t (about 0.9 V) leaves the PMOS stack its headroom at 1.62 V. L = 0.5 um, so their sources (Vds of M1 and M2, 0.15-0.25 V, above 4 kT/q) hardly move with VDD |
| Rc | res_high_po, 0.35 x 3.5 um (about 4.4 kohm) | I Rc (about 0.19 V) lifts t above u |
| M3, M4 | pfet_01v8_lvt, 48/2, 8 x 6 um | 96 um^2 of gate against the LVT PMOS's large Vth mismatch (kit: 10.9 mV um, 1.1 mV here), moderate inversion (Vsg 0.75-0.95 V over corners). At W = 24 um the PMOS cascodes sat 0.1-0.13 V below saturation at ff_hot, 1.62 V |
| Mc3, Mc4 | pfet_01v8_lvt, 48/0.5 | gate r = q - I Rp, so M3 and M4 both sit at a Vsd of about I Rp plus the Vsg difference, whatever VDD. Short L, they only shield |
| Rp | res_high_po, 0.35 x 4.5 um (about 5.4 kohm) | I Rp about 0.22 V at tt (0.29 V at ff_hot, where Mc4 then sits at the edge of saturation) |
| M5, Mc5 | pfet_01v8_lvt, 288/2 and 288/0.5, 48 fingers | ibias, 6 x the unit, 247 uA at tt. Cascoded like M4, so the ratio holds with vbias (0.88-0.93 V) at any VDD |
| M6 | pfet_01v8_lvt, 144/2 | icas, 3 x the unit (132 uA at tt), for the triode CS replica of the casbias stack (section 4). It feeds the stack between its two devices, at 0.2-0.6 V, so it keeps 1.0-1.7 V of Vds and 0.7-1.5 V above its Vdsat at every corner, uncascoded |
| M8 | pfet_01v8_lvt, 96/2, 24 fingers | ishift, the current of the casbias stack's diode. vcas sits only 0.07-0.6 V below vdd, so M8 runs in triode: its current falls as vcas nears vdd, which keeps vcas below the rail, and at 2 x M3 it pulls vcas back up within tens of ns after a wake-up (`doc/failures.md`, entry 6.4) |
| Ms1 | pfet_01v8, 0.42/8 | weak pull-up, 0.3-2 uA, its gate on pd so that it is off in power-down. A regular pfet_01v8 so that it stays weak at ff_hot |
| Ms2 | nfet_01v8, 1/0.15 | sense device on t (0.9 V in operation, 0 V with no current). Sinks tens of times Ms1's current in operation, so s sits at a few mV |
| Ms3 | nfet_01v8, 0.42/2 | pulls r to ground while s is high, off in operation. Weak, so the loop approaches its operating point from below; a 1/0.5 injector drove it 18 % above at ff_cold (`doc/failures.md`, entry 5.2) |

## 4. Cascode bias

erdix_casbias makes vcas from a diode-connected replica Mc of the thick-oxide cascode over a
common-source replica Mt in triode. Then vcas = Vgs(Mc) + Vds(Mt) and
x_k = vcas - Vgs(unit cascode). Mt is a short-channel nfet like the CS, with its gate on the
diode node, so its Vds follows the CS overdrive (mobility, velocity saturation and the
constant-gm current). A two-diode stack would put x_k at one Vgs and add Vth's rise at cold.

The thick cascode needs about 1.15 V of Vgs, so vcas lies only 0.07-0.6 V below vdd. Two
currents of erdix_cgm feed the stack for that reason. icas (M6, three unit currents, 132 uA at
tt) enters between Mc and Mt, at 0.24-0.49 V, where its mirror device keeps more than 1.1 V
of Vds. ishift (M8, 82 uA at tt) feeds the diode from the top. M8 has only vdd - vcas across
it and runs in triode, so its current falls as vcas rises towards vdd, and vcas settles below
the rail at every corner: 65 mV below it at tt_hot_lowres (ishift 39 uA), 0.57 V below at
ff_cold (92 uA). Mc runs on ishift alone, near the units' current density. A level shift above the stack, with the diode's drain
fed by icas below its gate, was tried first and raised vcas instead (`doc/failures.md`, entry
6.1).

The resulting vcas and x_k, with the icas mirror's margin and the replica's x against a unit's,
are given below for each corner (run R5, compression bench's operating point, extracted).

| Corner | vcas (V) | vdd - vcas (V) | ishift (uA) | x_k (V) | M6 Vds (V) | M6 Vdsat (V) | \|replica x - x_k\| (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.523 | 0.277 | 82 | 0.412 | 1.475 | 0.243 | 1.9 |
| ss_cold | 1.438 | 0.182 | 60 | 0.288 | 1.384 | 0.168 | 1.6 |
| ss_hot | 1.534 | 0.086 | 40 | 0.401 | 1.213 | 0.276 | 9.1 |
| ff_cold | 1.410 | 0.570 | 92 | 0.341 | 1.716 | 0.219 | 9.4 |
| ff_hot | 1.665 | 0.315 | 110 | 0.563 | 1.528 | 0.349 | 11.8 |
| tt_hot_lowres | 1.555 | 0.065 | 39 | 0.407 | 1.134 | 0.339 | 14.9 |
| ff_hot at 1.62 V | | | | 0.423 | | | 9.6 |
| Row (project) | | | | | Vds > Vdsat | | <= 20 |

vcas and ishift come from an operating-point deck run on the schematic through `signoff sim`
with a scratch configuration (the same DC as the capacitance-only extraction); the other
columns are run R5's. M6 keeps 0.80-1.50 V above its Vdsat (0.83 V at ff_hot with 1.62 V).

At the hot corners with 1.62 V, vcas comes within 65-86 mV of vdd, which is where compression
at 1.62 V wants it, and higher vcas there raised the output at the compression drive. Rf
separates the stack from the decoupled output, and
with the 17.3 pF on vcas (1.0 pF here, 16.3 pF in the core) it is a 8 MHz low-pass on the noise
of the stack and of the mirrors. No DC flows into the cascode gates, so vcas equals the diode
node, and at RF the MIMs in the core hold every cascode gate.

At a wake-up the stack pulls vcas down from vdd before the bias loop delivers icas, so vcas
first falls 0.2-0.35 V below its level, and ishift alone brings it back. Mc and M8 are sized
three times their DC need for that, so vcas is back within a few millivolts before the core
current settles (entry 6.4).

The devices of erdix_casbias are listed below.

| Device | Size | Reason |
|---|---|---|
| Mc | nfet_g5v0d10v5, 3.78/0.5, nine 0.42 um fingers | the unit cascode's device and L. Nine fingers carry ishift near the units' density and pull vcas back up fast after a wake-up |
| Mt | nfet_01v8, 1.26/0.18, three fingers | CS replica in triode (gate at vcas), carrying icas and ishift. Its Vds, 0.24-0.49 V over the corners, sets x_k. Two fingers put x_k at ff_hot so high that the replica's cascode left saturation (entry 6.2) |
| Rf | res_high_po, 2 x 6 um (about 1.15 kohm) | with the 17.3 pF on vcas an 8 MHz low-pass on the noise of the stack and of the mirrors. It also makes ishift and vcas two nets |
| Cd | cap_mim_m3_1, 22 x 22 um (about 1.0 pF) | the local end of the Rf low-pass. The RF ground of the cascode gates is the 16.3 pF drawn in the core (section 8.3), so that no wire to this block lies in the cascode gates' return path |
| Mf | nfet_01v8, 12/0.15 | cuts the stack in power-down, a few millivolts at icas and ishift |
| Mvp | pfet_01v8, 2/0.15 | pulls vcas to vdd in power-down, about 1 kohm against the 17.3 pF on vcas (section 10) |
| Min, Mip | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | the block's own pd inverter |

## 5. Termination

erdix_term is one res_generic_po bar (48.2 ohm/sq at tt) from rfin to vss. Its value is centred
near 47 ohm at 27 C, not 50 ohm, because res_generic_po reads +15 % at the high corner and +7 %
at 110 C, and the rfin capacitance (units, MIM bottom plates and strap) lowers S11 further at
2.1 GHz (design review, finding m2).

The bar's size is given below.

| Device | Size | Reason |
|---|---|---|
| R1 | res_generic_po, w = 6 um, l = 5.85 um | about 47 ohm at tt, 27 C. Wide enough for the 0.2 mA RF peak current and for a low relative CD error (the poly CD loss counts four times over w) |

## 6. Output fixture

Every bench of the 1.9 GHz band places the IP in one shared board circuit
(`benches/fixture/pa_load.spice`), which is not part of the IP; the 900 MHz board of section 11
has the same parts with other values. A choke Lch feeds rfout from the supply, a shunt Cp sits at rfout, and an
ideal DC block Cblk and a series Lm lead to the 50 ohm load, which belongs to the bench (a
resistor, or the second port of `.sp`). Each inductor has a series R = 2 pi 1.9 GHz L / 20 at
every frequency, which gives Q = 20 at 1.9 GHz with the DC drop included. The values make
Rd = 100 ohm, real, at rfout at 1.9 GHz, computed with the losses. The total shunt capacitance
at rfout is then 1.961 pF, of which the IP's own capacitance at rfout is a part, and Cp is the
rest. The rfout_cap bench (section 7.9) measures the IP's part on the extracted array: 1.026 pF
at tt when Cp was chosen, with the thick-oxide cascodes' drains (0.50 pF on the thin-cascode
core, at 0.9 GHz), and 1.024 pF at tt, 0.99-1.06 pF over the corners, in run R5 after the dummy
ring was cut. Cp is therefore 0.935 pF (1.5 pF before). The output network's efficiency is
0.883.

The fixture's elements are listed below.

| Element | Value | Note |
|---|---|---|
| Lch, Rch | 6 nH, 3.581 ohm | choke, 57 mV at 16 mA, its loss 1/16 of the load |
| Cp | 0.935 pF | 1.961 pF less the IP's 1.026 pF at rfout (tt, extracted) |
| Cblk | 1 uF | ideal DC block |
| Lm, Rlm | 4.50 nH, 2.686 ohm | series L-match |
| Vsvdd | 0 V | sense source at the IP's vdd pin |
| Vsrf | 0 V | sense source at the IP's rfout pin |

The sense sources sit at the IP's own pins, so supply power is vsup x (I(Vsvdd) + I(Vsrf)). The
charging currents of the DC block and of Cp flow from the choke into the board side of Vsrf and
never through a sense source (design review, finding R6). Probes of rfout are taken at the IP's
pin, behind Vsrf.

## 7. Testbenches and their figures

The benches are plain ngspice decks, one ngspice thread a run, each with the IP in the fixture
of section 6. The steps, sparam and compression decks are three lines each: a board fixture,
which sets the band's frequency and input band (fband, flo, fhi), and the shared analysis in
`benches/analysis/`, so the 1.9 GHz decks and the 900 MHz decks of section 11 run the same
analysis. Each reports the DC current into rfout (icore_ma) beside its own figures, because
a zero-current bias passes the S-parameter rows (design review, finding R4). After every bench
that solves an operating point, `benches/oplog.py` reads the run's log in `$SIGNOFF_DIR` and
fails the run when the log is missing or says "Transient op finished", since ngspice turns a
failed operating point silently into a transient one and goes on, and such a point may be a
dead or latched bias.

Every result is created first with a value that fails its check, because `let const.X = ...`
creates nothing when X does not exist yet and an `if` on a missing vector counts as false. A
bench that loops over codes stops with an error when a code repeats the previous code's figures,
because a failed analysis leaves the last code's plot current (design review, finding R5).

### 7.1 Steps

The steps bench runs one `.ac` at 1.9 GHz for each code from 1 to 16 in one deck, from a
50 ohm source into a 50 ohm load. A gain that moves by less than 1e-6 dB from one code to the
next stops the run.

Code 8 is then run from four pin sets, because the units share one bias rail and any N pins
must give the gain of code N (design review, findings D3 and V1). The sets are split by the
position of the units' select switches, since a drop along the rail would follow the switch
strip: unit k's switch sits in column k%8 of the strip, units k and k + 8 side by side. Every
set has eight pins. The sets and their figures are listed below.

| Pins high | Switch columns | Figure |
|---|---|---|
| en0..en3, en8..en11 | the strip's left half (0-3) | code8_left_db |
| en4..en7, en12..en15 | the strip's right half (4-7) | code8_right_db |
| en0, en1, en6..en9, en14, en15 | the outer column pairs (0, 1, 6, 7) | code8_outer_db |
| en2..en5, en10..en13 | the inner column pairs (2-5) | code8_inner_db |

The extraction that CI simulates holds capacitance only, so no DC drops along the rail there,
and the spread shows the units' placement and coupling alone. The rail's DC drop is checked on
an RC extraction outside the flow (section 8.5).

Each of these runs starts from the const plot and must leave a plot of its own, since a failed
`.ac` makes no plot and leaves the previous one current. A run without its own plot or without
a gain stops the bench. Equal gains are not taken as stale here, because every set gives the
same gain on the schematic. The bench's figures are listed below.

| Figure | Meaning |
|---|---|
| gain_db | power gain \|S21\|^2 between the 50 ohm terminations at code 16 |
| min_step_db | smallest G(N) - G(N-1), N = 2..16 |
| step_err_db | largest \|G(N) - G(N-1) - 20log10(N/(N-1))\|, N = 4..16 |
| code8_spread_db | largest minus smallest gain of code 8 over the four pin sets |
| code8_left_db .. code8_inner_db | gain of code 8 from each pin set |
| icore_ma | DC current into rfout at code 16 |

The project row on code8_spread_db is judged on the nominal run at every corner. The mismatch
samples print the spread as well, for information.

### 7.2 S-parameters

The sparam bench runs one `.sp` from 0.1 to 6 GHz at every code. Port 1 is at rfin and port 2
at the fixture's 50 ohm output, both with a 50 ohm reference and 0 V DC. The grid has 10 MHz
steps (591 points), so 1.7 and 2.1 GHz are both on it. Each code's plot is destroyed after use,
and a code that repeats any figure of the previous code stops the run. Its figures, taken over
all codes, are listed below.

| Figure | Meaning |
|---|---|
| s11_max_db | largest \|S11\| over 1.7-2.1 GHz |
| k_min | smallest Rollett K = (1 - \|S11\|^2 - \|S22\|^2 + \|D\|^2) / (2 \|S12 S21\|) over 0.1-6 GHz |
| delta_max | largest \|D\| = \|S11 S22 - S12 S21\| over 0.1-6 GHz |
| icore_ma | DC current into rfout at code 16, from an operating point |
| pd_s11_max_db | largest \|S11\| over 1.7-2.1 GHz in power-down, code 16 |
| pd_s21_db | \|S21\| at 1.9 GHz in power-down, code 16 |

The last two come from one more `.sp` after the operating point, with pd held high, so that the
modulator's load and the isolation towards the PA are known while Erdix is off.

### 7.3 Compression

The compression bench measures output power at 1.9 GHz and code 16 at the specification's
compression drive, and the cascode's stress at that drive and at full swing, in four steps:

1. An operating point without drive gives icore_ma, the DC of unit 0's x node (xk_v) and of
   the replica's (xr), and the Vds and Vdsat of erdix_cgm's icas mirror device M6.
2. An `.ac` at 1.9 GHz gives the small-signal gain G = 20log10(2|v(out)|/|Vs|) between the
   50 ohm source resistor and the 50 ohm load, as in the steps bench. A G outside 5-25 dB voids
   the run, because a failed G would set the drive near +4 dBm and pass the row.
3. A transient drives a 1.9 GHz sine from the 50 ohm source at the available power
   D = 4 - G dBm (available power Vs_amp^2 / (8 x 50), with Vs_amp the open-circuit
   amplitude). The amplitude that was set is read back from the source. The run settles for
   32 ns (60 periods at 1.9 GHz, 29 at 0.9 GHz, for the bias and Cc time constants), and the
   fundamental is then taken over the next 24 whole periods (12.6 ns at 1.9 GHz) on a uniform
   grid of T/64 by a DFT at the band's frequency. Until the thick-oxide cascode the run settled
   for 63 ns; at ss_cold and ff_cold in both bands the output moved by at most 0.004 dB and the
   stress by 1.6 mV between the two, at half the time. Over the same window a probe device, a
   copy of one half's CS whose gate and drain follow unit 0's half a through ideal controlled
   sources, gives the CS's Vdsat at every time step (the extraction renumbers the array's own
   devices), and xk_margin_v is the least of x_k less that Vdsat over the window.
4. A second transient, with the same settling, window and checks, drives the full swing: the
   larger of D + 14 dB and the rated input of `benches/fixture/rating.spice` (+8 dBm
   available, the datasheet's absolute maximum), which is the larger at every corner. D + 14 dB
   must lie at least 2 dB above the highest envelope peak at the model's EVM point, which the
   model bench checks (row evm_peak, at most 12 dB above D). The output at D lies about 5 dB
   below the output 1 dB point, so stress and peak Vds at D alone would understate them
   (design review, findings D1 and V2).

The bench uses no `meas`. Every figure is computed from vectors, so a failed analysis leaves a
vector missing, which voids the run or fails an explicit check (a transient that stops early,
a short grid or a wrong step). Each transient starts from the const plot. The transient and
its uniform copy from `linearize` must each make a new plot, and the first drive's plots are
destroyed before the second drive runs, so the second drive never reads the first drive's
vectors. The figures are listed below.

| Figure | Meaning |
|---|---|
| pout_dbm | fundamental power into the 50 ohm load at D |
| vdg_rms_v | cascode drain-gate stress, the larger of d_vdg_rms_v and fullswing_vdg_rms_v |
| vds_peak_v | largest drain-source voltage of unit 0's cascode, the larger of d_vds_peak_v and fullswing_vds_peak_v |
| gain_used_db | the small-signal gain G |
| drive_dbm | the compression drive D, the available input power |
| d_vdg_rms_v | stress at D, the larger of the specification's sqrt(v^2/2 + (VDD - Vcas)^2) and the waveform RMS of v(rfout) - v(vcas) over the window (design review, finding m1) |
| d_vds_peak_v | largest drain-source voltage of unit 0's cascode over the window at D |
| fullswing_drive_dbm | the full-swing drive, the larger of D + 14 dB and the rated input, from the amplitude read back |
| fullswing_pout_dbm | fundamental power into the 50 ohm load at full swing |
| fullswing_vdg_rms_v | stress at full swing, defined as d_vdg_rms_v |
| fullswing_vds_peak_v | largest drain-source voltage of unit 0's cascode over the window at full swing |
| icore_ma | DC current into rfout at no drive |
| xk_v | DC of unit 0's x node at no drive |
| m6_margin_v | Vds of erdix_cgm's M6 (icas) less its Vdsat, at no drive |
| xk_margin_v | least x_k less the CS's Vdsat over the window at D, unit 0, half a |
| replica_x_diff_mv | \|x of the replica - x_k of unit 0\| at no drive |

In the formula, v is the fundamental of rfout at the IP's pin and Vcas the DC of vcas over the
window. Because the figures probe inside the array, the deck writes the IP's block instances at
its own top level, so that the probes still resolve on the extracted array.

### 7.4 Idle

The idle bench proves that the bias starts and is stable (design review, findings R4 and R6). It
runs at code 16 with every enable following the supply and no RF drive. VDD ramps from 0 to its
corner value twice, in 10 ns and in 10 us, one transient each. Each ramp settles for 2 us, and
the current is then taken over a 0.5 us window. After the window a 20 uA, 20 ns current pulse is
injected into the beta multiplier's gate line u, which moves every bias of the IP. In the fast
transient the beta multiplier is afterwards held in its zero-current state (u at 0 V, the PMOS
gate line q at VDD, through ideal switches in the bench) for 0.5 us at constant VDD and then
released. Every window is read on a 1 ns grid by index, so the bench prints no measure of its
own and only the named figures below appear in the run's output.

| Figure | Meaning |
|---|---|
| pdc_mw | vdd x (I(vdd pin) + I(rfout pin)) over the fast ramp's window |
| icore_ma | DC current into rfout, mean over the fast ramp's window |
| icore_min_ma | the lowest of the fast ramp's, the slow ramp's and the restart's current |
| restart_icore_ma | mean rfout current 2-2.5 us after release from the zero-current state |
| icore_split_pct | \|fast - slow\| / fast, since both ramps must reach one state |
| flat_pct | the larger peak-to-peak over mean of the rfout current over the two windows |
| kick_settle_ns | the slower of the two kicks, from the end of the kick until the rfout current stays within 1 % of its value before it |
| kick_peak_fast_pct | largest deviation of the rfout current after the fast ramp's kick |

A bias with no current after a ramp, or a kick that moves the current by less than 1 %, stops
the run with an error. A current still outside 1 % in the last 0.5 us of its window reads as the
whole window (1476 ns), which no row accepts.

### 7.5 Array transconductance

The array_gm bench, in `signoff/erdix_array.toml`, feeds the array alone from erdix_cgm and
erdix_casbias, with the termination at rfin and a 50 ohm source. rfout is held at the supply, an
AC short, so gm_ms is the short-circuit transconductance from the rfin pin to the rfout pin at
1.9 GHz and code 16. It holds the input divider k and the cascode's current transfer as well as
the units' gm, so its row (at least 85 mS, the plan's N gm) is stricter than the plan's device
figure.

### 7.6 Power-down

The powerdown bench holds no RF, so that it stays short at every corner and under the faults
check (design review, finding P3). It runs at code 16 with the top-level blocks written out as
in the compression bench and three transients on a 1 ns grid, each with VDD ramped in 10 ns.
pd is driven through 1 kohm with 1 ns edges.

1. pd low through the ramp (on 1.5-2.0 us), pd high at 2.0 us (off 4.0-4.5 us), low at 4.5 us
   (final 7.5-8.0 us), a 50 ns pulse at 8.0 us, on again 9.5-10.0 us.
2. pd high through the ramp (off 1.5-2.0 us), all enables low 2.0-2.5 us, pd low at 3.0 us
   (final 6.0-6.5 us).
3. pd open (1 Tohm in place of the driver) through the ramp, off 1.5-2.0 us.

Its figures are listed below. The off current is I(vdd) + I(rfout) at the pins' sense sources,
and the core current is the DC current into rfout, as in the idle bench.

| Figure | Meaning |
|---|---|
| ipd_ua | off current, mean over 4.0-4.5 us of the first transient (2 us after pd rises) |
| wake_ns | pd falling through vdd/2 until the core current enters and stays within 1 % of its final value; the worse of the two releases |
| icore_wake_ma | the final core current (3 us after release), the lower of the two releases |
| overshoot_wake | largest core current after release over the final value, the worse release |
| overshoot_ramp | largest core current during the first ramp over its value at 1.5-2.0 us |
| pd_vdg_v | largest drain-gate voltage in power-down, the larger of pd_cascode_vdg_v (rfout - vcas) and pd_cs_vdg_v (the eight CS halves of units 0, 7, 8 and 15) |
| pd_replica_vgd_v | the replica cascode's gate above its drain (vcas - vbias) in power-down |
| turnoff_ns | pd rising through vdd/2 until the core current stays below 1 % of its on value |
| pulse_icore_pct | core current after the 50 ns pulse against the final value before it |
| ramp_pd_ua, ramp_pd_icore_ua | off current after the ramp with pd high; the largest core current during it |
| en_pd_icore_ua, en_pd_ua | the core current's shift 300-500 ns after the enables fall and after they rise, and the off current then, the worse window |
| pd_open_ua, pd_open_v | off current and pd after the ramp with pd open |

### 7.7 Wake gain

The wake_gain bench follows a small tone through the wake-up, so that the gain, not only the
core current, is shown to settle without a burst. Its transient costs about 6 CPU-minutes a
corner, so the tone runs only to 1.2 us after release (design review, finding P3). It runs at
code 16 with the top-level blocks written out.

1. `.op` and `.ac` at 1.9 GHz with pd low give the on-state core current and the final gain, in
   the steps bench's definition 20log10(2 |v(out)| / |v(src)|).
2. A transient on a T/16 grid: pd high from the start (the operating point is the settled off
   state), a -30 dBm tone throughout, pd falling at 30 ns, stop 1.2 us later. The tone at the
   output and at the source is read by a single-bin DFT over a sliding window of one period,
   from running integrals, so the grid's interpolation loss falls out of the gain. The core
   current is averaged over the same window.
3. A transient at the compression drive D (4 dBm less the gain), pd rising at 80 ns, the output
   read over 24 periods from 120 periods on and over 95 periods from 100 ns after the edge.

Its figures are listed below. At the end of the run the tone gain reads 0.017 dB above the
`.ac` gain at tt, the grid's error (0.006 dB at T/32).

| Figure | Meaning |
|---|---|
| wake_gain_err_db | \|tone gain - final gain\| at the wake time, the last window whose core current lies outside 1 % of the on-state current |
| wake_gain_rise_db | largest tone gain after release less the final gain, signed |
| wake_gain_ns | that wake time, from pd crossing vdd/2 |
| gain_final_db, icore_ma | the final gain from `.ac` and the on-state core current |
| pd_drive_drop_db | output power at D with pd low less the output 100-150 ns after pd rises |

The run folder keeps `wake_gain_curve` (time after release, core current and tone gain every
5 ns), from which `doc/plots.py` draws the wake-up plot of the datasheet.

### 7.8 Mismatched load

The vswr bench drives code 16 at the rated input (+8 dBm available, `benches/fixture/rating.spice`)
into a 3:1 load at eight phases of its reflection, 45 degrees apart, in both bands (decks
`benches/vswr.sp` and `benches/vswr_900.sp` over the shared `benches/analysis/vswr.spice`).
The load replaces the board's 50 ohm: 150 ohm alone for 0 degrees, and for the other phases
150 ohm behind an ideal lossless 50 ohm line of delay k T/16, which turns the reflection by
-45 k degrees at the band's centre. The bench measures the reflection at the board's output
from the fundamental voltage and current and stops when it lies more than 0.01 from 0.5 at its
angle. The line carries rel = 10, because without it the line sets a breakpoint at every slope
change of the tone and the run takes four times the steps.

Each phase is one transient on a T/64 grid: 32 ns of settling, then a window of 12 periods.
Against 63 ns and 24 periods the peaks moved by at most 1.1 mV and the power spread by
0.007 dB at ff_cold, at half the time. The plan's coarser settling (T/16, with the grid forced
to T/64 in the window by a source's corners) cost as much, because ngspice cuts the step to a
tenth after every corner, and read the peaks up to 0.8 % high. The bench checks that the window
holds at least 12 x 64 raw points and no step above T/64.

Its figures are the peaks over the window and the eight phases of |v(a) - v(b)| on named pairs,
the IP's labelled nets of both halves of units 0, 7, 8 and 15, and the output power:

| Figure | Pair | Limit (project) |
|---|---|---|
| cs_gx_peak_v, cs_gs_peak_v, cs_xs_peak_v | thin CS: g-x, g-vss, x-vss | 1.95 V, the kit's model range for nfet_01v8 |
| cas_gd_peak_v, cas_gs_peak_v | thick cascode: vcas-rfout, vcas-x | 5.0 V, the model range of 5.5 V less 0.5 V |
| cas_ds_peak_v | thick cascode: rfout-x | 10.5 V, the model range of 11 V less 0.5 V |
| pout_spread_db, pout_min_dbm, pout_max_dbm | power delivered to the load over the phases | reported |
| drive_dbm, icore_ma | the drive read back, the core current at the operating point | core current 9.5-28 mA |

Static CMOS (select switches, inverters, the pd gates) holds the supply by design and is not
judged by this rule (design review, finding E4). The coupling capacitor Cc is a MIM rated to
5 V and has no row. The rows run at tt, ff_cold and ff_hot, the corners where fast devices at
1.98 V swing rfout most; `make vswr` runs ss_cold, ss_hot and tt_hot_lowres outside CI and
prints their table (design review, finding E5). The CS gate peaks highest at ss_hot, which is
one of those.

### 7.9 Output admittance

The rfout_cap bench feeds the IP alone, without a board, at code 16: rfout from the supply
through 1 H, an AC current of 1 A into rfout, and `.ac` at 1.9 and 0.9 GHz. It prints the
capacitance and conductance at rfout at both frequencies as reported rows, and the core current
with a row like every other bench's. The boards' shunt Cp is the total that gives Rd = 100 ohm
real at rfout less this capacitance at tt (sections 6 and 11.1).

## 8. Drawn core

### 8.1 Floorplan

The array is drawn by `layout/erdix_array.tcl`, one Magic script that places the kit's device
generators and paints the wires, run by `make layout` into `build/`. Its floorplan is given
below.

| Part | Placement |
|---|---|
| Half-cells | 4 rows x 8 columns at a pitch of 11.2 x 48.95 um, all in one orientation. Unit k's half a sits at row k/8, column k%8, and half b at its point reflection through the centre. |
| Inside a half-cell | from the bottom: the thick cascode (two 24 um fingers, rfout on the middle stripe) under its local vcas MIM, then the CS, with Riso running vertically on the left and Cc at the top. The cascode's source stripes and the CS's drain are two diffusions, joined in metal1 (x). A substrate tap runs on the right beside both devices, and the s tracks at the far right. |
| Bias replica | a 5.6 um column at the centre of the array, its thick cascode (two 16 um fingers) above the centre line and its CS below it |
| vcas MIMs | one 8 x 20 um MIM over every cascode, its bottom plate on the row's vcas line, and one 15 x 23.4 um MIM at each end of every row |
| Dummies | one CS-sized nfet with every terminal on vss at each end of every row, at the CS's height (8 in all) |
| Select switches | 16 switch cells below the array on one nwell tied to vdd, each joined to its two halves by a metal3 line in a channel under the bottom row |
| vbias MIM | 30 x 30 um, right of the switch strip |
| Ports | rfin metal3 and vss metal5 on the left, rfout metal5 and vcas metal2 on the right, vbias metal2 at the top edge above the replica, vdd metal1 at the left of the switch strip, en0..en15 metal2 on the lower edge of each switch cell |

The thick-oxide devices follow the kit's periphery rules: no diffusion, tap or gate straddles
the thick-oxide marker (hvi), which encloses the thick diffusion by 0.18 um and keeps the thin
diffusion 0.18 um away. The generator draws no marker; Magic writes it into the GDS from the
thick-device layers, 0.185 um around each cascode's diffusion. x therefore runs from the
cascode's two outer stripes over a metal1 bar to the CS's drain. Each cascode gate finger is
2.3 kohm end to end, so both ends carry a poly bar across the two fingers with eight contacts
each, fed to the vcas line at both ends.

Every unit's two halves sit at point-symmetric positions about the array's centre, so every
unit's centroid is the centre. The script prints each unit's two positions and the distance of
its centroid from the centre, and stops without writing anything when a distance is not zero.

rfout and vss run on metal5: a 3.0 um rfout strap along each row and a vss strap that covers
the row from 5.3 to 34.6 um of the half-cell (it carries the CS source return), with 12 um
(rfout) and 17.2 um (vss) spines (24.4 mA DC, about 30 mA peak). The width is taken from the DC
current density of metal5 in the kit's technology LEF for the high-density standard cells
(section LAYER met5, 10.17 mA/um average at 90 C), with at least five times the current in each
strap to cover 110 C. rfin runs on metal3 lines over the Cc bottom plates at the top of each
row, with a 2 um spine on the far left, beyond the vcas MIMs.

The dummy ring of the thin-cascode core (38 CS-sized dummies, one row above and below the array
and two at each row's end) was cut to the 8 row-end dummies at the CS's height. In the taller
half-cell the rows' outer edges hold thick cascodes and Cc plates, with no CS within 20 um, and
every dummy finger is a device in every transient: with the ring, a compression run at tt took
96 CPU-s, without it 61 CPU-s, with the same figures to the last printed digit.

The core measures 157.9 x 239.2 um (37,767 um2), the drawn array alone: erdix_cgm,
erdix_casbias and the termination are not drawn. DRC with the kit's KLayout deck and Magic's
full rules gives zero errors, and LVS matches 234 devices and 119 nets (run R5). The halves of a unit are identical to
LVS, so each half's g and x nets are labelled with their schematic names in the top cell, and
probes such as `xarr.xu0.xa.x` reach the extracted net `xarr.xu0_xa_x`; the replica's x is
labelled xr.

### 8.2 Extracted wiring

The extraction (capacitance only) gives the wiring below, from `signoff extract
signoff/erdix_array.toml erdix_array` on the core of commit 4b707cc (2026-12-21), with the
thin-cascode core's figures beside it. The x and g rows are one half-cell's.

| Net | Thin-cascode core | Thick-cascode core | Main parts, thick-cascode core |
|---|---|---|---|
| rfin | 369 fF | 471 fF | 203 fF shunt (vss 119, s 47, vcas 32, rfout 4), 268 fF across the 32 coupling capacitors |
| rfout | 286 fF | 465 fF | x 163, vcas 157, vss 129, s 8 |
| vcas | 561 fF | 1699 fF | vss 1228 (the row lines and the MIM bottom plates over the substrate), rfout 157, s 149, x 125 |
| g of one half-cell | 11.2 fF | 13.1 fF | rfin 8.4, vss 4.2, x 0.3, vcas 0.1 |
| x of one half-cell | | 16.1 fF | vss 6.6, rfout 5.1, vcas 3.9 |
| all nets | 1977 fF | 3498 fF | |

The 268 fF across the coupling capacitors (8.4 fF a capacitor) equals the MIM model's perimeter
term, so the extraction may count that fringe twice. It raises k by about 0.5 % and the gain by
about 0.05 dB, and is left as extracted. rfout carries more wiring than before because the
half-cells are taller (the rfout straps run beside the vcas lines of the local MIMs); the
boards' Cp takes it up (section 6).

### 8.3 vcas decoupling and gate contacts

The cascode gates are an RF ground only if the whole path from every gate to vss stays well
below their own reactance. The RF ground is therefore drawn in the core. Every half-cell holds
an 8 x 20 um MIM (0.33 pF) over its cascode, whose bottom plate is the row's vcas line under
the gate heads; its top plate reaches the row's vss strap through a metal4 tab above the cap,
so via4 stays off the MIM's contact and the via2 stacks outside it. One 15 x 23.4 um MIM sits at
each end of every row as before. The row lines are metal3, 1.0 um wide, and every row reaches
its MIMs without crossing another row, so the metal2 spine that joins the rows and carries the
vcas pin conducts DC only. erdix_casbias keeps 1.0 pF at the end of its Rf, and that picofarad
is not counted below, because it lies behind the wire to the block. The local MIMs came with
the thick cascode, whose gate capacitance (about 60 fF a half, 1.9 pF in all) against the
row-end MIMs alone cost about half a decibel of gain (`doc/failures.md`, entry 6.3).

Every CS and cascode half has two fingers, each contacted at both ends. The estimates below use
the kit's sheet and contact resistances as Magic's technology file gives them (poly 48.2 ohm/sq,
li 12.8 ohm/sq, metal3 0.047 ohm/sq, poly contact 152 ohm, mcon 9.3 ohm, via1 4.5 ohm, via2
3.41 ohm, via4 0.38 ohm). The budget of a gate is a tenth of the reactance of its own Cgs at
1.9 GHz (about 13 fF for a CS half, 60 fF for a thick cascode half), so that the gate loses at
most 0.05 dB. The budget of the vcas path is the plan's 20 ohm for the whole bank of cascode
gates. The vcas runs were measured on the drawing by tracing the metal3 from each gate head's
via2 to the nearest MIM.

| Path | Thin-cascode core | Thick-cascode core | Budget |
|---|---|---|---|
| CS half: fingers, straps, contacts and li | about 155 ohm | about 155 ohm (unchanged) | 640 ohm |
| Cascode finger end to end | 2.57 kohm (8 x 0.15 um) | 2.31 kohm (24 x 0.5 um) | |
| Cascode half: fingers, heads, contacts | about 180 ohm | about 110 ohm (96 ohm of it the two fingers fed at both ends) | 140 ohm (thick), 490 ohm (thin) |
| vcas line, any cascode gate to the nearest MIM | up to 50 um of row line | 0.85 um (lower head), 4.2 um (upper head), 7.4 um (replica) | |
| Whole bank: MIMs with the wiring in series | 14.6 ohm (5.7 pF) with about 0.15 ohm | 5.2 ohm (16.3 pF) with well under 0.1 ohm | 20 ohm |

At the low-capacitance corners the MIMs are about 8 % smaller, and the bank's impedance rises
to about 5.6 ohm.

### 8.4 Kelvin vbias

ibias reaches the replica's drain on its own metal2 wire from the vbias pin at the top edge, and
the metal2 rail of the switch strip is taken from the replica's CS gate, where the drain and
gate meet in metal1. The rail and its riser carry no DC (the select switches and the vbias MIM
draw none), so every unit's switch passes the replica's gate voltage, and the drop of ibias
along its wire (about 7 mV in the check of section 8.5) lies outside the loop. Before, ibias
entered at the left end of the rail and ran about 65 ohm along it to the replica, so the replica
sat up to 16 mV below the units near the pin.

### 8.5 Resistance check outside the flow

The sign-off extracts capacitance only. An RC extraction with Magic was run once as a check,
outside the project's flow, with a copy of `signoff/erdix.toml` whose array has
`parasitics = "rc"` (in `build/`, not committed), at tt on 2026-12-21. A single `.ac` at code 16 was then run
with the resistances of chosen nets set to 1 mohm, on the landed core of 2026-12-20 and on this
one at commit 5991e81, before Cc grew (section 8.2). Magic lumps each gate finger at one
terminal, so it overstates the gate resistance of both. The results are given below.

| Case | Landed core | This core |
|---|---|---|
| Gain at code 16, all resistances | 13.16 dB | 13.08 dB |
| ... with the CS gate nets (g) shorted | 13.41 dB | 13.17 dB |
| ... with the x nets shorted | 13.28 dB | 13.19 dB |
| ... with vcas shorted | 12.93 dB | 12.97 dB |
| ... with vss shorted | 13.60 dB | 13.52 dB |
| ... with every resistance shorted | 13.71 dB | 13.67 dB |
| Core current (operating point) | 16.72 mA | 15.68 mA |
| Spread of the s nodes of units 0, 7, 8 and 15 | 3.4 mV | below 0.1 mV |

The gate loss fell from 0.25 dB to 0.09 dB. The resistance of vcas raises the gain in both
cores (shorting it lowers the gain by 0.23 dB and 0.11 dB), which is feedback from rfout
through the cascodes' Cgd into a resistive vcas, now halved. With the Kelvin rail every unit's
s node reads the same voltage. What remains is the vss return of the CS sources: 0.44 dB of gain
in both cores, and a core current 4 % below the C-only figure, because each unit's source sits
a few millivolts above the replica's. It is the first item for a later redraw of the half-cell.

### 8.6 Resistance check by `make rc`

The check of section 8.5 is repeatable with `make rc`, outside CI. The target copies
`signoff/erdix.toml` to `build/rc/` with `parasitics = "rc"` for erdix_array, extracts the
array once, and points the copy at that netlist (key `extracted`), because Magic numbers the
resistors (Rw0 onwards) and the pieces of each net (NET__...) afresh in every extraction.
`benches/rc_nets.py` groups the resistors by net from that netlist and fails unless it finds
every group. The deck `benches/rc_check.sp` runs at tt on the 1.9 GHz board at code 16, with
node 0 on the array's vss pin, so every resistance of vss lies in the measured path. It shorts
one group at a time at 1 mohm, and it takes the largest offset of any piece of the 16 s nets
from the replica's gate at the operating point (the DC check of design review finding V1). A
missing resistor, node or list stops the run with an error. The results of 2026-12-21 are
given below for the thin-cascode core (commit 02e7a0d) and the thick-cascode core as drawn now
(run RC1, `make rc` at commit 03598dc on 2026-12-21; the thin-cascode core's
figures come from the same target run on a copy of the tree at commit 02e7a0d).

| Case | Thin-cascode core (02e7a0d) | Thick-cascode core (RC1) |
|---|---|---|
| Gain at code 16, all resistances | 13.36 dB | 13.62 dB |
| ... with vss shorted | 13.81 dB | 13.88 dB |
| ... with the g nets shorted | 13.46 dB | 13.72 dB |
| ... with the x nets shorted | 13.47 dB | 13.97 dB |
| ... with vcas shorted | 13.25 dB | 13.56 dB |
| ... with every resistance shorted | 13.96 dB | 14.38 dB |
| vss return (vss shorted less all resistances) | 0.447 dB | 0.260 dB |
| Core current (operating point) | 16.24 mA | 15.65 mA |
| Largest offset of an s node from the replica's gate | below 0.1 uV | below 0.1 uV |

The redrawn half-cell was to lose at most 0.15 dB in the vss return of the CS sources. Three
recorded attempts brought it from 0.366 dB to 0.260 dB (`doc/failures.md`, entry 6.6), and
the row stays open with that figure in `signoff/pending`. In Magic's model a 6 um CS finger
keeps about 9.3 ohm of source whatever the number of contact columns: 3.3 ohm of diffusion from
the gate edge to the first column, then a ladder of columns of seventeen 185 ohm cuts, 3.4 ohm
of diffusion apart, whose limit is 4.7 ohm, and 1.3-2 ohm of li and metal. The device bodies
hang about 30 ohm from the pin, through the substrate model, on the switch strip's tap, where
a tap butted against each CS source gained only 0.01 dB. That puts the floor of this geometry
near 0.25 dB; a lower figure needs a wider CS, a schematic change. The x nets cost about
0.3 dB, against 0.10 dB on the thin-cascode core, because Magic ties each cascode finger's
source to one point and runs the current along the 24 um stripe (47 ohm of a half's 62 ohm of
x); physically x is nearer 15 ohm a half. The Kelvin rail holds: no s node lies more than
0.1 uV from the replica's gate.

### 8.7 Figures before and after the repairs

The repairs of sections 8.3 and 8.4 and the larger Cc of section 8.2 moved the main figures as
below. Before is run M3 (`signoff run signoff/erdix.toml --only spec` at commit ae68eb4,
2026-12-20), after is run R1 (the same command at commit 4e0c84b, 2026-12-21), both with the
array extracted.

| Figure | tt before | tt after | Worst before | Worst after |
|---|---|---|---|---|
| Gain at code 16 | 13.82 dB | 13.94 dB | 12.37 dB (ff_hot) | 12.55 dB (ff_hot) |
| Largest step error, N = 4..16 | 0.079 dB | 0.073 dB | 0.130 dB (ff_hot) | 0.120 dB (ff_hot) |
| Largest step error over 150 mismatch samples | | | 0.161 dB | 0.135 dB |
| S11, 1.7-2.1 GHz, every code | -11.58 dB | -11.00 dB | -11.10 dB (ff_cold) | -10.61 dB (ss_hot) |
| Output power at the compression drive | +3.83 dBm | +3.84 dBm | +3.61 dBm (ss_cold) | +3.64 dBm (ss_cold) |
| Output 1 dB compression point, code 16 | +9.12 dBm | +9.25 dBm | +7.26 dBm (ss_cold) | +7.51 dBm (ss_cold) |

The 1 dB point of run M3 was referenced to the lowest sweep level, and that of run R1 to the
`.ac` gain, a change that alone moves it by about +0.01 dB on the same sweep.

## 9. Model

### 9.1 Transistor sweeps

The command bench `model` (`benches/model.py`) simulates the whole driver through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array is the extracted one and the other three
blocks are schematic, as in every other bench. At each corner it runs the ngspice decks below
one after another, one thread each, every deck in its own folder of the run folder, and fails
when a run fails, leaves a figure out or falls back to a transient operating point.

| Run | Deck | Contents |
|---|---|---|
| small | `model_small.sp` | operating point, `.ac` and `.noise` at 1.9 GHz, code 16 then code 8 |
| coarse16, coarse8 | `model_stair.sp` | staircase at D - 4 to D + 16 dB in 4 dB levels, 3 periods to settle and 3 to measure |
| sweep16, sweep8 | `model_stair.sp` | D - 20 to D - 12 dB in 2 dB levels, then D - 10 dB up to the top in 1 dB levels, without D - 6 dB; 4 periods to settle and 6 to measure |
| holdout16 | `model_stair.sp` | D - 6 dB alone, a 10-period ramp, 40 periods to settle and 10 to measure |

D(N) = 4 - G(N) dBm is the compression row's drive, with G(N) the `.ac` gain of code N between
the 50 ohm source and load. The staircase is a 1.9 GHz sine whose amplitude follows a PWL
envelope, one period of ramp between levels, from a behavioural source behind 50 ohm. The
transient runs on a T/32 grid. The fundamental of the source and of the output is taken by a
DFT over whole periods of each window. Because ngspice's own time points fall between those of
the grid, `linearize` scales a 1.9 GHz sine by up to cos(pi/32), 0.04 dB, at the source and at
the output alike, so the output is corrected by the source's known amplitude. The bench checks
each window's two halves against each other and prints the largest difference as
settle_drift_db (0.002-0.012 dB in run R1, `signoff run signoff/erdix.toml --only spec` of
2026-12-21).

The top of each code's sweep comes from its coarse pass: the model, fitted to the coarse points,
finds the drive at which the test signal's average output is 3 dB below the 1 dB point, and the
top is the whole dB at least 3 dB above the signal's highest peak there, as the coarse fit
places it. Of these 3 dB, 2 dB are the margin that the sweep keeps above the peak, and 1 dB
covers the coarse pass itself, which reads the 1 dB point up to 0.8 dB low from its 4 dB levels
(+8.35 dBm against +9.13 dBm at tt). The bench prints the margin that the sweep really kept as
sweep_margin_db, and the project row sweep_margin requires at least 2 dB. The D - 6 dB point is
left out of the sweep and simulated on its own, so the agreement row compares the model with a
transistor result that it was not fitted to.

At D - 6 dB the stage is still almost linear (0.03 dB compressed at tt, design review finding M1), so
a second point is held out where it compresses. The level of code 16 nearest its output 1 dB
point stays in the staircase, and the bench marks it op1db in the sweep file once the sweep is
measured. The fit leaves it out, and its knots stay about 3 dB apart across the gap. The 1 dB
point itself is still read from every level, because it is a measurement of the sweep and not
of the fit.

The output noise density is the `.noise` spectrum at v(out) at 1.9 GHz with the 50 ohm source
and a noiseless load, as power into the 50 ohm load. The sparse solver is used in that deck,
because KLU breaks `.noise` in this ngspice. The termination's own resistor carries 26 % of
the noise power at tt and the source resistor 25 %, so the poly resistors' noise is present.
ngspice has no periodic noise analysis, so this is the small-signal noise at the operating
point, an estimate that ignores noise folded by the large signal.

The sweep file `sweep.csv`, in the run folder, is the model's only input. Its columns are
listed below. Rows of code 16 come first, then those of code 8, then the D - 6 dB row.

| Column | Contents |
|---|---|
| corner | the corner's name |
| code | 16 or 8 |
| point | sweep, op1db for the level of code 16 nearest its output 1 dB point, or holdout for the D - 6 dB run |
| level_db | the level above D(N) |
| pin_dbm | available input power |
| pout_dbm | fundamental power into the 50 ohm load |
| phase_deg | phase of the output's fundamental against the source's |
| gain_db | G(N) from `.ac` |
| noise_dbm_hz | output noise density at 1.9 GHz |

`model/sweep.py` reads it and stops with a message on a file that is truncated (no final
newline, a short row, a missing code or held-out row), garbled (a field that is not a number,
an unknown code or point, an input power that does not match its level), has a missing level or
a level column that does not rise. It also recomputes the 1 dB point of code 16 and stops when
the op1db row is missing, doubled, on code 8 or not at the level nearest that point. A sweep of
code 16 that never reaches 1 dB compression has no op1db row, and the figures that need one
are not printed.

### 9.2 Equations

The model is complex baseband and memoryless. With the envelope x scaled so that |x|^2 is the
available input power,

    y = A(|x|) exp(j P(|x|)) x / |x| + n

The gain 20log10(A) in dB and the phase P in degrees are least-squares cubic splines of the
input power in dBm, with knots about 3 dB apart (`model/fit.py`), fitted to one code's sweep.
The phase is taken relative to the lowest level. Below the lowest level the gain and phase of
that level hold, and above the top level the model is not defined. The noise n is complex white
Gaussian noise of power N fs, with N the output noise density and fs the sample rate, from a
seeded generator.

The output 1 dB compression point op1db is read from every sweep level, the op1db level
included: the output power where the gain has fallen 1 dB below G(N), the `.ac` gain,
interpolated between the two levels that bracket it. In the tt sweep of 2026-12-21 on the core
before its repairs, the lowest level's gain lies 0.007 dB above G(16), and taking G(16) as the
reference moves op1db by 0.009 dB. The
compression row's drive D is only about 0.2 dB into compression at tt.

### 9.3 Test signal

The test signal is the NB-IoT 12-tone uplink: 12 subcarriers at 15 kHz, QPSK, DFT-spread
(SC-FDMA), with the normal cyclic prefix at 1.92 MHz (128-point IFFT), centred on the carrier.
It is 1000 slots (0.5 s) long from a fixed seed and is shaped by a linear-phase Kaiser low-pass
filter (pass edge 90 kHz, stop edge 110 kHz, 90 dB), applied circularly. Its own ACLR1 reads
-106.5 dBc, the floor of the Welch PSD below, against about -123 dBc from one periodogram of
the whole signal. Its PAPR at the 0.01 % point is 6.58 dB, against the 6.2 dB estimated for
this profile in the reference thesis on a single-stage CMOS PA for NB-IoT (section 4.4,
Table 4).
Between seeds, ACLR1 of a distorted copy moves by about 0.05 dB.

### 9.4 Figures

ACLR1 is taken from a Welch PSD (Blackman-Harris window, 2048-sample segments, half overlap) as
the power in the 180 kHz channel centred 200 kHz from the carrier over that in the 180 kHz main
channel, the worse of the two sides. The window's sidelobes leak the main channel into the
adjacent ones, so ACLR1 reads no lower than about -106.5 dBc for the test signal. EVM
demodulates the output and the undistorted input in the same way (cyclic prefix removed, FFT,
the 12 subcarriers, 12-point IDFT), fits one complex gain by least squares, and gives the RMS
error over the RMS of the reference, so the shaping filter alone gives 0 %. The drive for a
target average output is found by a root search on the model without noise.

The shaping filter spans about four symbols, far longer than the cyclic prefix, so the
undistorted signal is itself about 5.4 % from the ideal QPSK points, and a wider filter trades
this against the signal's own ACLR1. EVM therefore stays against the undistorted signal, and
this floor is printed beside it as signal_evm_pct, through the same demodulation but against
the ideal points.

The compression bench takes its stress figures at a full-swing drive of D + 14 dB for code 16,
which must lie at least 2 dB above the highest envelope peak of the model's operating points.
The highest of these is the EVM point's, printed as evm_peak_db above D(16), and the project
row evm_peak requires 12 dB or less at every corner. The figures are listed below.

| Figure | Meaning |
|---|---|
| aclr1_dbc | code 16, average output op1db_dbm - 6 dB |
| aclr1_8cells_dbc | code 8, average output op1db_8cells_dbm - 6 dB |
| evm_pct | code 16, average output op1db_dbm - 3 dB, with the output noise |
| agreement_db | \|model - transistor\| output power at the held-out D - 6 dB |
| agreement_op1db_db | \|model - transistor\| output power at the op1db level, held out of the fit |
| op1db_dbm, op1db_8cells_dbm | output 1 dB compression point of code 16 and code 8 |
| signal_aclr_dbc, signal_papr_db | the undistorted signal's own ACLR1 and its PAPR |
| signal_evm_pct | the undistorted signal's EVM against the ideal QPSK points |
| fit_residual_db, fit_residual_deg | largest AM/AM and AM/PM fit residuals of both codes |
| aclr1_peak_dbm, aclr1_peak_8cells_dbm | available input at the envelope's peak at each ACLR1 drive |
| evm_peak_db | available input at the envelope's peak at the EVM drive, above D(16) |
| offgate_peak_8cells_v | peak of an off unit's gate at code 8, in the first sweep level at or above that peak |
| icore_ma | DC current into rfout at code 16, at the operating point of the noise deck |
| noise_dbm_hz, noise_term_pct | output noise density at code 16, and the termination's share of it |
| sweep_top_db, sweep_top_8cells_db | top of each code's sweep above D |
| sweep_margin_db | sweep_top_db less evm_peak_db |
| settle_drift_db, sweep_cpu_min | largest drift within a window, and the CPU time of the bench's ngspice runs |

When the envelope at an operating point reaches above the sweep's top, the figure that needs
it is not printed and the bench prints the reason. The bench fails only when aclr1_dbc or
agreement_db is missing. `python3 -m model.figures SWEEP.csv` gives the same figures from any
sweep file.

## 10. Power-down and wake-up

### 10.1 States

Pin pd high turns Erdix off, and pd low brings it back within a time that holds at every
corner. The two states are given below. The drawn array is not redrawn for this: every switch
sits in erdix_cgm or erdix_casbias, and each of the two blocks inverts pd with its own small
inverter.

| State | erdix_cgm | vbias | vcas | Units | rfin |
|---|---|---|---|---|---|
| on (pd low) | running, start-up armed | replica mirror | erdix_casbias | per en_k | 47 ohm |
| off (pd high) | held at zero current, start-up cut | pulled to vss | pulled to vdd, stack cut | all off, whatever en_k | 47 ohm |

### 10.2 Off state

In erdix_cgm, Mq pulls the PMOS gate line q to vdd and Mu pulls the NMOS gate line u to vss, so
every mirror device (M3 to M7) and both NMOS of the core carry no current, and t follows u to
0 V through Rc. Ms1 has its gate on pd, so it is off. With t at 0 V the sense device Ms2 is off
as well, so Mss holds s at vss, and the injector Ms3 cannot pull on the held line r. Mvb pulls
ibias, and with it the replica's gate and vbias, to vss. In erdix_casbias, Mvp pulls vcas to vdd
and Mf cuts the stack, so no current runs from vdd through Rf and the stack.

vcas goes to vdd, not to vss (design review, finding P2). With vcas at vss and rfout at vdd
through the choke, every cascode would hold the whole supply across its drain and gate for most
of the chip's life. With vcas at vdd the cascode holds about 0 V (in the bench's window rfout
still reads about 0.1 V below vcas, while the board's 1 uF DC block settles), and the CS drain-gate voltage is vcas less a cascode
threshold, 1.23 V at tt and 1.60 V at ff_hot (run R5; 1.39 V and 1.68 V with the thin-oxide
cascode). The off units stay off because their CS gates are
at 0 V. The replica's cascode holds vdd from gate to drain (vcas to vbias), the stress of any
inverter's NMOS with its input high and its output low; it is reported, not judged.

The off current is leakage: 0.024 uA at tt and 1.9 uA at ff_hot (run R5). The review of the
power-down plan found most of it in the LVT PMOS mirror; it was not split by device here.

The pin pd has a weak pull-up Mpu (pfet_01v8, 0.42/8, gate at vss), so that an open pin leaves
Erdix off. It draws 0.3-2 uA only while pd is driven low.

### 10.3 Wake-up

When pd falls, Mq, Mu and Mvb let go, Ms1 turns on and Mss off. The start-up then acts as from
the zero-current state of the idle bench's restart: s rises, Ms3 pulls r down, and the loop
leaves zero current. Ms3 is weak (0.42/2), so the loop current rises to its operating point
from below, without overshoot. Meanwhile Mf closes the stack, which pulls vcas down from vdd;
with icas still near zero, vcas falls below its final level (0.2-0.35 V below with the
thick-oxide stack). Once icas flows, vcas comes back from below, and the interlock of section
10.4 holds vbias at vss until vcas is within 0.2-0.4 V of its level. So the replica's cascode is
never starved (design review, finding P1), and the units start with vcas almost settled.

Both settlings have to be fast and free of overshoot, because the gain follows x_k, not only
the core current: at tt a vcas 88 mV high gave 0.2 dB of gain with the current already within
1 %. With a strong injector and a one-unit stack the gain rose 0.90 dB above final at ff_cold
(`doc/failures.md`, entry 5.2). In the thick-oxide stack of section 4, icas enters between Mc
and Mt and only ishift pulls vcas back up from below, so Mc and M8 are three times their DC
need (entry 6.4).

The core current enters 1 % of its final value 257-490 ns after pd falls, slowest at ss_hot,
against 1000 ns allowed, and at that time the tone gain is within 0.124 dB of final at every
corner (run R5, powerdown and wake_gain benches; 224-423 ns and 0.03 dB with the thin-oxide
cascode, run R2).

### 10.4 vcas interlock

After a fast VDD ramp with pd low, and during a wake-up, vcas comes up from below. ibias lifts
vbias in about 80 ns, while icas takes longer to bring vcas up, so the replica's cascode would
be starved, vbias would run to the rail, and the units would follow vcas up to twice their
final current: 1.95 x at tt and 2.43 x at ff_cold after a 10 ns ramp (`doc/failures.md`, entry
5.1). The interlock holds vbias at vss until vcas is nearly up. M7 feeds a quarter of a unit
current into one finger of each casbias stack device (Mdc over Mdt), whose gates sit on vcas.
While vcas is low, the copy sinks less than that quarter, its drain h sits high, and Mh holds
ibias at vss. With the thick-oxide stack of section 4, the stack's Mt carries icas as well as
ishift, so the copy sinks the quarter 0.2-0.4 V below vcas's final level, where the cascodes
already conduct, h falls, and Mh is off. The overshoot after a 10 ns ramp is at most 1.015 x
(run R4). Before the thick-oxide cascode the copy sat on icas, then the stack's diode node, and
released about 0.1 V below the final level.

The devices added to erdix_cgm for the power-down mode are listed below.

| Device | Size | Reason |
|---|---|---|
| M7 | pfet_01v8_lvt, 12/2 | a quarter of a unit current, about 10 uA, into the copy: it releases 0.2-0.4 V below vcas's own level |
| Mdc, Mdt | nfet_g5v0d10v5 0.42/0.5 and nfet_01v8 0.42/0.18 | one finger each of the casbias stack's Mc and Mt, gates on vcas |
| Mh | nfet_01v8, 2/0.15 | sinks the whole ibias at about 0.1 V while h is high |
| Mpu | pfet_01v8, 0.42/8 | pd's pull-up, 0.3-2 uA, weak at ff_hot |
| Min, Mip | nfet_01v8 0.42/0.15, pfet_01v8 0.84/0.15 | the block's own pd inverter |
| Mq | pfet_01v8, 1/0.15 | holds q at vdd: the PMOS mirror off |
| Mu | nfet_01v8, 1/0.15 | holds u at vss: the NMOS core off |
| Mss | nfet_01v8, 0.42/0.15 | holds the injector's gate s at vss |
| Mvb | nfet_01v8, 2/0.15 | pulls ibias and vbias to vss, about 0.5 kohm against the 6.6 pF of vbias and the unit gates |

## 11. Second band near 900 MHz

### 11.1 Board

NB-IoT's widest deployments lie below 1 GHz, and Erdix covers them with the same die. Its input
is resistive and its output is matched on the board, so the board chooses the band. The 900 MHz
board (`benches/fixture/pa_load_900.spice`) has the parts of the 1.9 GHz board of section 6, and
each inductor again has a series R = 2 pi f L / 20 at every frequency, now with f = 0.9 GHz.

The capacitance at rfout is measured by the rfout_cap bench (section 7.9): the IP alone at code
16, its input on 50 ohm, rfout fed from vdd through 1 H and driven by an AC current. At 0.9 GHz
the extracted array with the thick-oxide cascode showed 1.023 pF at tt when Cp was chosen, and
shows 1.021 pF at tt (0.99-1.06 pF over the six corners) in run R5, in parallel with
0.55-1.28 mS of output conductance (0.76 mS at tt). The values below give Rd = 100.0 ohm, real,
at rfout at 0.9 GHz with the inductor losses and the IP's 1.023 pF counted: the network needs
4.141 pF in all at rfout. With the thin-oxide cascode the
array showed 0.50 pF (a one-off deck of the same kind) and Cp was 3.64 pF.

| Element | Value | Reason |
|---|---|---|
| Lch, Rch | 12.66 nH, 3.580 ohm | 71.6 ohm at 0.9 GHz, the 1.9 GHz choke's reactance; 57 mV at 16 mA, as at 1.9 GHz |
| Cp | 3.118 pF | with the IP's 1.023 pF, the 4.141 pF for 100 ohm at 0.9 GHz |
| Cblk | 1 uF | ideal DC block |
| Lm, Rlm | 9.50 nH, 2.686 ohm | series L-match to 50 ohm, Q = 20 at 0.9 GHz |

The choke keeps the 1.9 GHz choke's reactance rather than its inductance, so its loss is again
1/16 of the load and its DC drop, which comes out of the headroom budget, stays at 57 mV. A
100 ohm choke would drop 80 mV.

### 11.2 What moves against 1.9 GHz

The core and its bias are the same, so the core current and the power-down figures do not
depend on the band. Three things move, as the plan foresaw:

- The gain is 0.18-0.42 dB higher than at 1.9 GHz at every corner (14.63 dB against 14.38 dB at
  tt, run R5), since less of the drain current is lost in the array's and the termination's
  capacitance, so the compression drive D = 4 - G is as much lower.
- The cascode gates' decoupling in the core (16.3 pF) is 10.9 ohm at 0.9 GHz against 5.2 ohm
  at 1.9 GHz. Rollett K is higher on the 900 MHz board (at least 6.99, at ss_hot, against 3.58
  at 1.9 GHz, run R5).
- S11 over 0.8-1.0 GHz is better than over 1.7-2.1 GHz (at most -13.9 dB against -10.2 dB,
  run R5), because the input capacitance of the array and its wiring loads the termination
  less.

No row of the band missed in its first run, so no board value or core device was changed for
it, and `doc/failures.md` has no entry for the band.

### 11.3 Benches

The 900 MHz benches reuse the 1.9 GHz decks' analysis. Each of steps, sparam and compression is
a deck of three lines (`benches/steps.sp` and `benches/steps_900.sp`, and so on): the band's
board fixture, which sets the parameters fband, flo and fhi beside the board, then the shared
analysis in `benches/analysis/`. The analyses take every frequency from these parameters: the
`.ac` points, the band of S11, the frequency of S21 in power-down and of the compression tone.
The compression bench then settled for 63 ns at either band (120 periods at 1.9 GHz and 57 at
0.9 GHz; 32 ns since the thick-oxide cascode, section 7.3) and takes the fundamental over 24
periods; at tt, ss_cold and ff_cold, 57 periods gave the same figures at 0.9 GHz as 120 periods
within 0.004 dB and 0.001 V (one-off runs of `signoff sim` on the same day).

The model bench runs at 0.9 GHz with `python3 benches/model.py --band 900`, bench model_900: the
same test signal, the same levels, periods and held-out points, on the 900 MHz board, at code 16
alone. The sweep reader and the figures take the list of codes (`--codes 16`), reject a row of
any other code, and print a reason in place of every code-8 figure. ACLR1 is taken 6 dB below
that corner's own 1 dB point at 0.9 GHz and agreement at D - 6 dB and at the level nearest the
1 dB point, as at 1.9 GHz. The code-8 rows, the off gate's peak and the mismatch samples of
the step rows stay at 1.9 GHz: mismatch belongs to the units and their bias, not to the band.

The band's own rows beside the ten locked ones are the core current of its three decks, the
output at the compression drive at ff_hot with vdd at 1.62 V, the spread of code 8 over its
four pin sets, the agreement near the 1 dB point, the envelope peak at the EVM point and the
sweep margin above it (so that the full-swing drive D + 14 dB still covers that peak), and S11
and S21 in power-down, with EVM, OP1dB, the cascode's peak Vds and the output noise reported.

### 11.4 Cost

The 900 MHz benches cost about 27 CPU-minutes in the sign-off: compression_900 7 runs of about
1.6 minutes (six corners and ff_hot at 1.62 V), model_900 6 of about 1.9, sparam_900 6 of about
0.45 and steps_900 6 of about 0.3, each timed with eight runs side by side on the 8 cores in
`signoff sim` runs of the same day. That is 2 minutes above the plan's 25. The faults check
judges the model's fault mirror_slip on aclr1_900 instead of aclr1: it reruns that row's bench
at every corner twice, and the model bench at 0.9 GHz, with code 16 alone, costs about half as
much as the one at 1.9 GHz (sweep_cpu_min 2.2-2.6 against 3.8-4.5 in run R3). That saves about
28 CPU-minutes of the faults check, about what the band adds to the specification check.

## 12. Thick-oxide cascode, rated input and mismatched load

### 12.1 Why

At full swing the thin-oxide cascode of the first cores reached 3.28 V of peak drain-source
voltage at ff_cold on the extracted array (run R3, at D + 14 dB), against a model range of
0-1.95 V for nfet_01v8. Into a 3:1 load the design review measured 3.78 V drain-source and
3.24 V drain-gate, and the specification's own RMS stress figure 1.84 V at 1.9 GHz and 1.835 V
at 0.9 GHz against its 1.8 V; nothing bounded the drive either (findings V2-V4). Every copy of
the cascode is therefore the thick-oxide nfet_g5v0d10v5 (model range 5.5 V at the gate, 11 V at
the drain), the drive has a rated maximum, and a bench checks the instantaneous voltages into a
3:1 load.

### 12.2 What changed

The changes against the thin-oxide core (commit 02e7a0d) are listed below. Sections 2 to 4
give each device's reason.

| Part | Thin-oxide core | Thick-oxide core |
|---|---|---|
| cascode, each half-cell | nfet_01v8 16/0.15, two 8 um fingers | nfet_g5v0d10v5 48/0.5, two 24 um fingers |
| replica cascode | nfet_01v8 8/0.15 | nfet_g5v0d10v5 32/0.5, two 16 um fingers |
| casbias stack diode Mc | nfet_01v8 3 x 0.6/0.15, fed by icas | nfet_g5v0d10v5 9 x 0.42/0.5, fed by ishift |
| where icas enters the stack | the diode's top (vcas) | between Mc and Mt |
| ishift (erdix_cgm M8) | none | pfet_01v8_lvt 96/2, in triode |
| interlock copy Mdc | nfet_01v8 0.6/0.15, gate on icas | nfet_g5v0d10v5 0.42/0.5, gate on vcas |
| Cc | 116 fF (7.05 x 7.85 um) | 163 fF (7.05 x 11.2 um) |
| vcas decoupling in the core | 5.7 pF at the rows' ends | 10.5 pF in the half-cells and 5.7 pF at the rows' ends |
| half-cell pitch | 11.2 x 27.8 um | 11.2 x 48.95 um |
| Cp, 1.9 GHz and 900 MHz boards | 1.5 pF, 3.64 pF | 0.935 pF, 3.118 pF |
| full-swing drive | D + 14 dB | the larger of D + 14 dB and the rated +8 dBm |

The review's trial (design review, "Review of the reliability plan") settled the cascode at
48 um a half: 16 and 24 um fail compression at ss_hot, 32 um at tt_hot_lowres (finding E2).
On this design the thick cascode's gate capacitance called for the half-cells' own vcas MIMs
(`doc/failures.md`, entry 6.3) and its load on x for the larger Cc (entry 6.5).

### 12.3 Bias headroom at 1.62 V

vcas must sit about 1.15 V, one thick-oxide Vgs, above x_k, so at 1.62 V it lies within
0.07-0.2 V of vdd. erdix_cgm's M6, whose gate is the PMOS mirror's line and whose Vdsat is
therefore 0.17-0.35 V, could not feed the stack's top any more (finding E1, `doc/failures.md`,
entry 6.1). icas now enters the stack's middle and a triode mirror device feeds its diode
(section 4). The project's rows hold the result at every corner and at ff_hot with 1.62 V
(run R5): M6 0.80-1.50 V above its Vdsat, x_k 0.056-0.213 V above the CS's Vdsat over the RF
cycle at the compression drive, and the replica's x within 14.9 mV of a unit's (limit 20 mV).
The output at the compression drive at the four 1.62 V corners is given below for both bands
(run R5; the limit is +3 dBm).

| Corner | 1.9 GHz | 0.9 GHz | Least margin |
|---|---|---|---|
| ss_cold | +3.54 dBm | +3.53 dBm | 0.53 dB |
| ss_hot | +3.57 dBm | +3.59 dBm | 0.57 dB |
| tt_hot_lowres | +3.59 dBm | +3.60 dBm | 0.59 dB |
| ff_hot at 1.62 V | +3.66 dBm | +3.67 dBm | 0.66 dB |

### 12.4 Rated input

The datasheet rates the available RF input at +8 dBm (section 3.1), 16.5-18.8 dB above the
compression drive and 2.5-4.8 dB above D + 14 dB at every corner. The compression bench's full swing
is the larger of the two, so the locked stress row is judged at the rated input: 1.55 V at
ff_cold, the worst corner (run R5). The mismatched-load bench drives the same +8 dBm. The value
sits where the thin CS devices keep about 0.3 V of the 1.95 V model range into 3:1 (section
12.5); the RMS stress grows slowly above it, since the output is saturated.

### 12.5 Mismatched load

The vswr benches (section 7.8) drive the rated input into a 3:1 load at eight phases in both
bands. The worst peaks over the six corners and both bands (runs R5 and VS1) are given below
with their limits, the kit's model ranges (thin 1.95 V; thick 5.5 V at the gate and 11 V at
the drain, less 0.5 V).

| Pair | Worst peak | Where | Limit (project) |
|---|---|---|---|
| thin CS gate-drain | 1.66 V | ss_hot, 0.9 GHz | 1.95 V |
| thin CS gate-source | 1.66 V | ss_hot, 0.9 GHz | 1.95 V |
| thin CS drain-source | 1.10 V | ff_hot, 0.9 GHz | 1.95 V |
| thick cascode gate-drain | 3.14 V | ff_cold, 1.9 GHz | 5.0 V |
| thick cascode gate-source | 1.56 V | ff_hot, 0.9 GHz | 5.0 V |
| thick cascode drain-source | 3.97 V | ff_cold, 1.9 GHz | 10.5 V |

Into 3:1 the thin-oxide cascode of the review's trial reached 4.02 V drain-source and its
thick replacement 3.81 V on the schematic; on the extracted array the drain swings to about
4 V at the worst phase, while the thin CS devices, which see only x's excursion and the gate's
drive, keep 0.29 V of their range. The output power delivered to the load moves by 2.2-3.6 dB
over the phases. The specification's RMS stress row keeps its own case, 50 ohm at the rated
input (1.55 V at ff_cold); into 3:1 it is not judged, since the peak rows bound the devices
directly.

### 12.6 Before and after

The main figures of the thin-oxide core (run R3, at commit b11a34c) and of the thick-oxide core
(run R5, at commit 4b707cc, and the runs named in the table) are given below, each the worst
over the corners unless a corner is named.

| Figure | Limit | Thin-oxide core, 1.9 / 0.9 GHz (R3) | Thick-oxide core, 1.9 / 0.9 GHz (R5) |
|---|---|---|---|
| Gain at code 16, worst | >= 10 dB | 12.62 / 12.81 dB (ff_hot) | 13.18 / 13.46 dB (ff_hot) |
| Output at the compression drive, ss_cold | >= +3 dBm | +3.62 / +3.59 dBm | +3.54 / +3.53 dBm |
| ... ss_hot | >= +3 dBm | +3.76 / +3.76 dBm | +3.57 / +3.59 dBm |
| ... tt_hot_lowres | >= +3 dBm | +3.81 / +3.82 dBm | +3.59 / +3.60 dBm |
| ... ff_hot at 1.62 V | >= +3 dBm | +3.81 / +3.81 dBm | +3.66 / +3.67 dBm |
| Largest step error, worst corner; over 150 mismatch samples | <= 0.5 dB | 0.120 / 0.117 dB; 0.135 dB | 0.085 / 0.077 dB; 0.118 dB |
| S11 over the band, worst | <= -8 dB | -10.61 / -14.24 dB | -10.23 / -13.91 dB |
| Rollett K, least | > 1 | 3.19 / 5.65 | 3.58 / 6.99 |
| ACLR1 (model), worst | <= -33 dBc | -43.0 / -42.8 dBc | -42.7 / -42.9 dBc |
| Wake time, worst | <= 1000 ns | 423 ns (ss_hot) | 490 ns (ss_hot) |
| Off current, tt; worst | <= 1 uA; <= 10 uA | 0.014 uA; 1.91 uA (ff_hot) | 0.024 uA; 1.92 uA (ff_hot) |
| RMS drain-gate stress, 50 ohm, full swing | <= 1.8 V | 1.62 / 1.62 V at D + 14 dB (ff_cold) | 1.55 / 1.55 V at +8 dBm (ff_cold) |
| Cascode peak drain-source, 50 ohm, full swing | reported | 3.28 / 3.28 V on nfet_01v8 | 3.37 / 3.36 V on nfet_g5v0d10v5 |
| Into 3:1: cascode drain-source and drain-gate peaks | 10.5 V, 5.0 V (project) | 3.78 V and 3.24 V, ff_cold, the review's figures | 3.97 / 3.96 V and 3.14 / 3.13 V (ff_cold) |
| Into 3:1: RMS stress by the compression bench's rule | | 1.84 / 1.835 V, the review's figures | not judged (section 12.5) |
| Into 3:1: thin CS peak | 1.95 V (project) | not run | 1.64 / 1.66 V (ss_hot, run VS1) |

The thin-oxide core's figures into 3:1 are the design review's (finding V3) and were not rerun
here.

### 12.7 Cost

The new benches and the larger core raise the sign-off's time. The CPU time of one run of each
bench at a corner, with eight runs side by side on the 8 cores in run R5, is given below.

| Bench | CPU-s a run | Runs in the sign-off |
|---|---|---|
| wake_gain | 339 | 6 |
| vswr | 329 | 3 |
| model | 239 | 6 |
| vswr_900 | 191 | 3 |
| compression | 113 | 7 |
| model_900 | 108 | 6 |
| idle | 74 | 6 |
| compression_900 | 49 | 7 |
| powerdown | 45 | 6 |
| sparam | 23 | 6 |
| sparam_900 | 16 | 6 |
| steps | 11 | 156 (30 mismatch samples at each locked corner) |
| steps_900 | 8 | 6 |
| rfout_cap | 3 | 6 |

Room was made without easing any row. Every operating point starts with gmin stepping
(`noopiter`), because the direct Newton attempt fails on this circuit: a steps run takes half
the time with the same figures. The compression and vswr benches settle for 32 ns instead of
63 ns (section 7.3 and 7.8). The dummy ring was cut to the rows' end CS devices (section 8.1),
which took a third off every transient. The mismatch samples of the steps bench skip the code-8
pin sets, whose row is judged on the nominal run. `make test` runs the model's tests beside the
sign-off, and the longest benches' rows come first among the project's rows, so that their runs
start before the short ones (`doc/failures.md`, entry 6.8).

