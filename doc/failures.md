# Erdix design failures

Each failure met while Erdix was built is kept here with its cause and its fix. Sections follow
the work in the order it was done, and entries are numbered within their section. Every figure
names the run that showed it.

## 1. First cut at the typical corner

Unless an entry says otherwise, its figures come from
`signoff sim signoff/erdix.toml BENCH --corner CORNER --samples 0` on the schematic.

### 1.1 Steps bench gave every code the same gain

- **Failure.** The enable loop wrote `alter ven{$&k}`. ngspice takes no braces there, so no
  pin moved. Later `$&vsup` was not found once a new plot was current, because a `let` vector
  lives in the plot made before it. The bench's fresh-value check (design review, finding R5)
  stopped the run ("15 codes repeat the previous code's gain").
- **Cause.** Scoping of the ngspice control language.
- **Fix.** `alter ven$&k dc = $&vsupc` with the supply taken from `.csparam`, and the gains
  kept in a vector made under `setplot const`.

### 1.2 No core current

- **Failure.** The gain was -79 dB at every code.
- **Cause.** The array's bias port was named `ibias`, while the replica mirror and the units
  used an inner net `vbias`. The constant-gm current went into a port that nothing else touched.
- **Fix.** The array's port is `vbias`, the net that the replica diode sets and the units'
  select switches pass.

### 1.3 CS in triode with vcas = 1.1 V

- **Failure.** Gain 9.7 dB, CS gds 2.0 mS and x_k = 0.21 V (steps bench at tt).
- **Cause.** The cascode (W = 24 um at 1.08 mA) needs a Vgs of about 0.89 V, so 1.1 V left the
  CS drain at 0.21 V. vcas had been taken as a plain number, not as
  Vgs(cascode) + Vdsat(CS) + margin.
- **Fix.** vcas about 1.3 V (x_k = 0.42 V at tt), made by erdix_casbias from a replica stack.

### 1.4 Gain 12.9 dB at tt with a 16 um CS

- **Failure.** The gain at tt was 12.9 dB against a budget of 13.4 dB.
- **Cause.** At 1 mA a 16 um CS gives 5.7 mS, and the CS's own output conductance (0.62 mS)
  against the cascode's gm takes 7 % of the current (a = 0.93).
- **Fix.** CS 24 um (7.4 mS at 1 mA, nearer moderate inversion, lower Vdsat), cascode 32 um
  (a up) and Cc 10 x 10 um (206 fF, k kept near 0.9). The gain became 14.9 dB at tt with ideal
  bias.

### 1.5 Fatal model error in the beta multiplier at ss

- **Failure.** The beta multiplier gave a fatal model error at ss.
- **Cause.** M2, drawn as one 4 um device with L = 0.15 um, fell in a kit bin whose ss
  parameters are invalid.
- **Fix.** M2 is made of separate devices (now four copies of M1).

### 1.6 Bias current moved 29 % over 1.62-1.98 V

- **Failure.** The constant-gm current followed the supply.
- **Cause.** M2's drain followed VDD - Vsg4, and DIBL at L = 0.15 um moved the current. M3 and
  M4 sat at different Vsd.
- **Fix.** Self-biased NMOS and PMOS cascodes (Rc, Rp). The current now moves 2-3 %.

### 1.7 M2's cascode in triode at 1.62 V

- **Failure.** With a regular pfet_01v8 mirror, M2's cascode sat in triode at 1.62 V.
- **Cause.** A regular pfet_01v8 needs a Vsg of 1.1-1.25 V at these currents.
- **Fix.** A pfet_01v8_lvt mirror.

### 1.8 Start-up took 1.3 us at ss_cold

- **Failure.** The beta multiplier took 1.3 us to leave its zero-current state at ss_cold.
- **Cause.** The injector had its source on u, so it acted as a follower and its Vgs collapsed
  as u rose.
- **Fix.** The injector pulls the PMOS gate line to vss instead. Start-up takes about 50 ns.

### 1.9 Core current mismatch sigma 34 %

- **Failure.** The core current spread over 8-24 mA in 10 samples at tt.
- **Cause.** M1 was a copy of the CS (L = 0.15 um) at 42 uA, where dI/I = 4 Vos/Vov.
- **Fix.** M1 16/1 in weak to moderate inversion and PMOS 48/2. The sigma is now 5.5 %.

### 1.10 Core current at ff_hot 1.9 x tt

- **Failure.** With a long M1 in strong inversion, the core current at ff_hot was 1.9 times
  that at tt.
- **Cause.** The current followed the long-channel mobility.
- **Fix.** The weak-inversion M1 of entry 1.9. The current at ff_hot is 1.5 x tt (24.4 mA).

### 1.11 Start-up sense node at 94 mV in operation

- **Failure.** The start-up's sense node sat at 94 mV with the loop running.
- **Cause.** The sense device had its gate on u (0.72 V, weak inversion), which barely turned
  it on.
- **Fix.** Its gate is on t (about 0.9 V).

### 1.12 PMOS cascodes out of saturation at ff_hot, 1.62 V

- **Failure.** The PMOS cascodes sat up to 0.13 V out of saturation.
- **Cause.** W = 24 um was too narrow.
- **Fix.** W = 48 um.

### 1.13 x_k spread 0.47-0.87 V

- **Failure.** x_k spread over 0.47-0.87 V across the corners.
- **Cause.** The triode device in erdix_casbias had a long L and did not track the CS.
- **Fix.** The triode device at the CS's short L under a narrow cascode replica. x_k now
  spreads over 0.33-0.51 V.

### 1.14 Unit gates settled with a 250 ns time constant at ss_cold

- **Failure.** The idle bench's kick took 409 ns to settle.
- **Cause.** At 1.62 V and -40 C both halves of the minimum select transmission gate sat
  below threshold with vbias at 0.93 V.
- **Fix.** The PMOS half in LVT (0.42/0.35). The kick settles in 137 ns.

### 1.15 Fixture's sense source counted the DC block's charging current

- **Failure.** The rfout current read 36 mA right after a 10 us ramp.
- **Cause.** Vsrf sat between the choke and the node of Cp and the DC block, against the
  design review's finding R6.
- **Fix.** Vsrf sits between that node and the IP's rfout pin.

### 1.16 Sparam bench read an S11 peak low

- **Failure.** The worst S11 fell between grid points.
- **Cause.** A dec 100 grid does not land on 2.1 GHz, where S11 is worst.
- **Fix.** A linear 10 MHz grid with both band edges on it.

### 1.17 A check on a missing vector passed

- **Failure.** Bench checks passed on results that had never been computed.
- **Cause.** `let const.X = ...` creates nothing when X is not already in const, and an `if`
  on a missing vector counts as false.
- **Fix.** Every result is created in const first with a value that fails its check. The
  compression drive is read back from the source after `alter`.

## 2. Corners, crossings and the drawn core

Figures of this section come from `signoff sim signoff/erdix.toml BENCH --corner tt
--samples 0` on 2026-12-20, with the array extracted from `make layout` unless an entry says
otherwise.

### 2.1 LVS left the gate and x nets of a segment unnamed

- **Failure.** The first extraction matched, but the g and x nets of the two halves of a
  segment carried generated names, so a probe such as `xarr.xu0.xa.x` found no vector.
- **Cause.** The two halves of a segment are identical to netgen (96 symmetries), so it has no
  way to tell which layout half is `xa` and which is `xb`.
- **Fix.** Each half-cell's g and x nets are labelled in the top cell with their schematic
  names (`xu0_xa_x`, `xu0_xa_g`, ...).

### 2.2 Gain fell 0.77 dB on the extraction

- **Failure.** Gain at 1.9 GHz and code 16 fell from 14.46 dB (schematic) to 13.69 dB at tt,
  with the gain peak moved down to 1.87 GHz.
- **Cause.** The extraction puts 257 fF on rfout against the 60 fF estimated before drawing,
  so the board's shunt capacitance was too large, and 317 fF on rfin against 110 fF (of which
  188 fF lies across the coupling capacitors, where it raises k).
- **Fix.** The board's Cp retuned once at tt from 1.65 pF to 1.5 pF, which puts the gain peak
  at 1.95 GHz. Gain at tt is 13.82 dB. The rest of the loss is the extracted gate and x node
  capacitance, inside the 1 dB that the gain budget keeps for extraction.

### 2.3 Vbias decoupling corner stated wrongly

- **Failure.** The comment beside the vbias MIM gave a 0.4 MHz corner.
- **Cause.** The 32 isolation resistors lie in parallel (625 ohm), which with 1.8 pF gives
  about 140 MHz, not 0.4 MHz.
- **Fix.** The comment now gives the MIM's reactance at 1.9 GHz (47 ohm against 20 kohm of
  Riso), which is what the capacitor is for. No device changed.

### 2.4 Faults check missed the dead start-up

- **Failure.** `signoff run signoff/erdix.toml --only faults` (2026-12-20) reported fault
  no_startup as not caught: "no item of spec:idle_restart went from pass to fail", because 5
  of its 6 idle runs gave no value. Only ff_hot, where leakage starts both ramps, printed a
  restart current (0.019 mA).
- **Cause.** The idle bench stopped with an error when a ramp left no core current, so a dead
  bias voided the run instead of failing its rows, and a voided run is no catch.
- **Fix.** A dead bias is now a figure: the bench prints every current as measured, takes its
  ratios against at least 1 nA, and reads a kick that moves the current by less than 1 % as the
  whole 1476 ns window. With the fault, `signoff sim signoff/erdix.toml idle --samples 0` on a
  patched copy misses idle_restart, startup and bias_loop_settling at all six corners; without
  it every idle row is met.

## 3. Model bench and its fault

Figures of this section come from `signoff sim signoff/erdix.toml model --corner tt --samples 0`
on 2026-12-20, with the array extracted, on the design or on a patched copy as each entry says.

### 3.1 Decks run by hand gave 0.11 dB less gain

- **Failure.** The first small-signal deck, run by hand with ngspice, gave 13.709 dB at code 16
  and 15.75 mA, where the steps bench gives 13.822 dB and 16.31 mA.
- **Cause.** The kit's models need ngspice's compatibility mode `ngbehavior=hsa`. signoff
  supplies it in a `.spiceinit` through `SPICE_USERINIT_DIR`, and a hand run had none.
- **Fix.** The bench's ngspice runs inherit signoff's environment, so they use the same
  `.spiceinit`. Decks run by hand while working set `SPICE_USERINIT_DIR` to a run's `spice/`
  folder.

### 3.2 The staircase read the source 0.04 dB low

- **Failure.** The first staircase read an available input of -13.864 dBm where -13.822 dBm was
  set, and the bench stopped.
- **Cause.** ngspice's own time points fall between those of the T/32 grid, and `linearize`
  interpolates the 1.9 GHz sine onto the grid linearly. The source's fundamental came out
  scaled by 0.9952, which is cos(pi/32). The interpolation acts alike at the source and at
  the output.
- **Fix.** The input power is the one set, and the output is corrected by the ratio of the
  source's measured to its set amplitude. A source that reads more than 0.1 dB off still stops
  the bench.

### 3.3 Faults in erdix_casbias did not move ACLR1

- **Failure.** Six slips in the cascode bias left aclr1_dbc between -41.7 and -43.9 dBc at tt
  (limit -33 dBc, -44.3 dBc without a fault), so none of them could be the model's fault. They
  are listed below.

  | Slip in erdix_casbias | Gain (dB) | op1db (dBm) | aclr1 (dBc) |
  |---|---|---|---|
  | XMt w=4.2 for w=0.42 (vcas low) | 11.33 | 2.30 | -41.9 |
  | XMc l=1.5 for l=0.15 (vcas high) | 14.25 | 9.65 | -43.9 |
  | XMt l=1.8 for l=0.18 (vcas high) | 14.30 | 9.42 | -43.0 |
  | XMt gate on vss (vcas near vdd) | 14.39 | 8.99 | -41.7 |
  | XCd 4.8 x 4.8 for 48 x 48 (vcas not an RF ground) | 10.81 | 1.04 | -43.5 |
  | XMc source on vss (no triode replica) | 9.90 | 2.93 | -42.1 |

- **Cause.** ACLR1 is taken 6 dB below each corner's own 1 dB point, so it follows the shape of
  the compression curve, not its level. A wrong vcas moves the 1 dB point by up to 8 dB, but
  the stage still compresses by clipping, late and hard, because its current is fixed by the
  replica and the CS runs in class A.
- **Fix.** The fault mirror_slip goes into the bias, where it changes the shape: XM5 of
  erdix_cgm drawn at a tenth of its width (w=28.8 for w=288). The core current falls to
  3.2 mA, the array runs near class B, its gain expands by 2.9 dB before it compresses, and
  aclr1_dbc reads -30.4 dBc at tt and -37.7 dBc at ff_hot. A sixth of the width (XM5 sized as
  M3) gave -34.5 dBc at tt, -33.5 dBc at ss_cold and -35.0 dBc at ss_hot, which is not caught.

## 4. Review repairs of the drawn core and the model

Layout entries come from `make layout` with Magic's full DRC rules and `signoff run
signoff/erdix_array.toml --only drc,lvs,pex` on 2026-12-21. Model entries come from
`signoff sim signoff/erdix.toml model --corner CORNER --samples 0` on 2026-12-21, with the
array extracted.

### 4.1 Gate straps too near the isolation resistor

- **Failure.** The first strap contacts, three poly contacts from x = 1.45 um, failed rpm.3 +
  rpm.7 and poly.9 (4 and 13 errors a half-cell), and their two mcons stood 0.17 um apart
  (mcon.2).
- **Cause.** Riso's precision implant needs 0.4 um to unrelated poly, and the strap was drawn
  0.475 um from its poly edge without counting the implant.
- **Fix.** Every strap starts at x = 1.64 um and carries two poly contacts, and the mcons stand
  0.21 um apart. A third contact does not fit, because a poly contact needs 0.19 um to the
  diffusion (licon.14).

### 4.2 via4 on the MIM's top plate

- **Failure.** via4 drawn over the vcas MIMs' top plates failed "can't overlap those layers" and
  "can't abut or partially overlap between subcells" (8 each).
- **Cause.** The top plate's metal4 lies on the MIM's own contact layer over the whole cap, and
  via4 may not stand on it.
- **Fix.** A metal4 tab beyond the cap's left edge joins the top plate, and a via4 column on the
  tab reaches the row's vss strap.

### 4.3 MIMs against the rfin line

- **Failure.** capm.11 (MIM to unrelated metal3, 1.34 um) failed 37 times.
- **Cause.** The MIMs were 24 um tall, so their top edge came 1.0 um below the rfin line of the
  row, and the left column stood 1.2 um from the rfin spine.
- **Fix.** The MIMs are 23.4 um tall and the rfin spine moves 5 um left of them. The schematic
  took the new length after LVS reported the MIMs' area (2880 against 2808 um2).

### 4.4 Wide vcas line against the rfout via stacks

- **Failure.** With the vcas line 1.2 um wide, met3.2 failed 128 times at the rfout via stacks.
- **Cause.** The via2 of each stack draws its metal3 a little beyond its box, so the patch came
  0.275 um above the line's upper edge.
- **Fix.** The line is 1.0 um wide, from 0.35 um below the row's origin to 0.65 um above it.

### 4.5 The full-swing drive lay less than 2 dB above the EVM peak

- **Failure.** With the compression bench's full swing at D + 12 dB, the envelope peak at the
  EVM point stood 10.55 dB above D at ff_cold and 10.54 dB at ff_hot, so the full swing lay only
  1.45 dB above it, and the sweep's top as well.
- **Cause.** The coarse pass reads the 1 dB point from 4 dB levels by straight lines, 0.6-0.8 dB
  low (+8.35 dBm against +9.13 dBm at tt, +9.06 against +9.70 dBm at ff_hot). The sweep top,
  which it sets, was taken as the bound for the full swing.
- **Fix.** The coarse pass adds 1 dB for its own reading, and the bench prints the margin the
  sweep kept (row sweep_margin, at least 2 dB). The full swing went to D + 13 dB with the row
  evm_peak at 11 dB, and then to D + 14 dB with the row at 12 dB, because on the redrawn core
  the 1 dB point rose by about 0.2 dB and the peak at ff_cold reached 10.83 dB (`signoff run
  signoff/erdix.toml --only spec` at commit b37dcb0), too near 11 dB for a bound that only
  keeps the two benches apart.

### 4.6 Array transconductance below 85 mS at ff_hot

- **Failure.** After the gate straps, `signoff run signoff/erdix_array.toml` gave 84.79 mS at
  ff_hot (limit 85 mS) and 88.97 mS at tt, against 85.7 mS and 89.9 mS before.
- **Cause.** The lower CS strap and its metal1 column to g add 1.7 fF at every gate, 1.2 fF of
  it to vss (8.9 fF to 10.6 fF of wiring on g). The input divider k fell from about 0.869 to
  0.857.
- **Fix.** Cc grows from 7.05 x 7.05 um to 7.05 x 7.85 um (104 fF to 116 fF), drawn downward so
  its top edge stays under the rfin line. The array gives 90.58 mS at tt and 86.49 mS at ff_hot,
  and the gain at tt rises from 13.78 dB to 13.94 dB, while S11 at tt moves from -11.21 dB to
  -11.00 dB.

## 5. Power-down and wake-up

Unless an entry says otherwise, its figures come from
`signoff sim signoff/erdix.toml powerdown --corner CORNER --samples 0` on the extracted array.

### 5.1 Core current overshot 1.95-2.43 x after a 10 ns VDD ramp

- **Failure.** With pd low through a 10 ns VDD ramp, the core current peaked at 1.95 x its
  settled value at tt, 2.43 x at ff_cold and 1.98 x at ss_cold (the first powerdown deck, on the
  landed design with the power-down switches only). The wake-up from power-down, with vcas
  starting from vdd, stayed below 1.02 x.
- **Cause.** After the ramp, ibias (247 uA into about 6 pF) lifts vbias in about 80 ns, while
  icas (41 uA into 6.7 pF) takes about 250 ns to bring vcas up. Until vcas is up, the replica's
  cascode is starved, so ibias drives vbias to the rail, and the units follow vcas up to twice
  their final current. This is case P1 of the design review in the state the chip had since its
  first cut; the plan's fix (vcas from vdd) covers the release, not a ramp with pd low.
- **Fix.** A vcas interlock in erdix_cgm (section 10.4 of `doc/design.md`): a copy of the
  casbias stack on the same node icas, fed by a quarter of icas, holds vbias at vss through Mh
  until the stack sinks more than that quarter, which it does about 0.1 V below vcas's final
  level. The overshoot fell to 1.027 x at tt, 1.024 x at ff_cold, 1.008 x at ss_cold and 1.070 x
  at ff_hot, for 10 uA more supply current at tt.

### 5.2 Tone gain 0.90 dB above final during the wake-up at ff_cold

- **Failure.** The wake_gain bench's first runs (at commit f929fe3, `signoff sim
  signoff/erdix.toml wake_gain`, the bench added to a scratch configuration) gave a gain 0.90 dB
  above final at ff_cold, 40-50 ns after release, with the core current at 1.18 x final (project
  row: at most 0.5 dB). At tt the gain stood 0.197 dB from final at the wake time (row: at most
  0.2 dB).
- **Cause.** Two slow settlings, read from a transient without tone (a scratch deck, not kept).
  The 1/0.5 injector Ms3 pulled the PMOS gate line below its operating level, and the loop
  settled back with a time constant of about 40 ns (at ff_cold, 50 ns after release, t stood
  41 mV and vbias 11 mV above final). vcas came down from vdd through Rf and the stack's own
  resistance, a time constant of about 80 ns; while it stood high, the replica's cascode, whose
  drain is vbias, left saturation before the units' cascodes, so the units ran above the mirror
  ratio. At tt, vcas was still 88 mV high at the wake time.
- **Attempt 1.** icas and the casbias stack at three unit currents (same current density), Rf
  halved to 1.15 kohm: vcas settled within about 50 ns at tt, but the loop's overshoot stayed
  (1.165 x at ff_cold).
- **Attempt 2.** Ms3 alone weakened to 0.42/2: no overshoot (at most 1.002 x), but vcas, pulled
  down by the stack before the loop started, fell below its level and was still 21-40 mV low at
  the wake time (x_k 34 mV low at ff_hot).
- **Fix.** Both changes together. vcas is within 8.5 mV of final at the wake time at every
  corner, the interlock of entry 5.1 holds vbias while vcas comes back from below, and the
  wake_gain bench gives at most 0.029 dB from final at the wake time and at most 0.028 dB above
  it (commit 1d093dc, same command). The wake time grew from 114-235 ns to 222-422 ns (limit
  1000 ns), and the supply current by 82 uA (0.15 mW at tt).

## 6. Thick-oxide cascode

Unless an entry says otherwise, its figures come from `signoff sim signoff/erdix.toml BENCH
--corner CORNER --schematic --samples 0`, or from an operating-point deck run the same way
through a scratch configuration in `build/` (not kept), on the schematic of every block.

### 6.1 icas mirror device in triode with vcas at 1.45-1.55 V

- **Failure.** With the review's trial sizes (cascode nfet_g5v0d10v5 48/0.5 a half, replica
  cascode 24/0.5, casbias stack device 2.7/0.5 in three fingers, everything else as landed),
  erdix_cgm's M6 kept 0.12 V of Vds against a Vdsat of 0.28 V at ss_hot, 0.12 V against 0.34 V
  at tt_hot_lowres, and 0.29 V against 0.35 V even at ff_hot with 1.98 V. icas fell to 78 uA at
  ss_hot (117 uA at tt). Output power at the compression drive was +3.25 dBm at tt_hot_lowres
  and +3.34 dBm at ss_cold (limit +3 dBm).
- **Cause.** M6 shares the PMOS mirror's gate line q, so its Vdsat is M3's, 0.17-0.35 V over the
  corners, whatever its width or length (a diode-connected LVT PMOS of 800/1 at 150 uA still
  showed 0.12 V at the hot corners). vcas has to sit 1.1-1.2 V, one thick-oxide Vgs, above x_k,
  which leaves 0.1-0.15 V between vcas and vdd at 1.62 V.
- **Attempt 1.** A level shift above the stack: the stack device's gate on vd, its drain on
  icas, a resistor from vd to icas carrying a current fed into vd from vdd (first a resistor,
  then a mirror device in triode). The extra current raised vcas by 0.1 V (1.67 V at tt), vdd -
  vcas fell to 0.03-0.08 V at the hot 1.62 V corners, and M6 still had only 0.11-0.14 V. The
  shift also scales with vdd - vcas, so at ff_hot with 1.98 V it would have pushed the stack
  device into triode.
- **Fix.** icas enters the stack between its two devices (at 0.2-0.5 V), so M6 keeps 0.9-1.7 V
  and 0.9 V above its Vdsat at every corner. The stack's diode is fed alone by a new mirror
  device M8 in triode (ishift), whose current falls as vcas nears vdd, so vcas settles within
  about 10 mV of vdd at the hot 1.62 V corners and never above it. The stack device became
  three minimum fingers (1.26/0.5) and the triode CS replica two fingers (0.84/0.18), so x_k is
  0.31 V at ss_cold and 0.44-0.45 V at the hot 1.62 V corners.

### 6.2 Replica's x 16-57 mV below the units'

- **Failure.** With one 24 um finger of the thick cascode in the replica (a unit finger, at the
  units' current density), the replica's x sat 16 mV (ss_cold) to 57 mV (ff_hot) below unit 0's
  (project row replica_x: within 20 mV).
- **Cause.** The replica's cascode has vbias on its drain, so its Vds is only vbias - x, 0.3-0.5
  V, against 1.1-1.3 V for the units' cascodes. At ff_hot it sits near its Vdsat, and at L = 0.5
  um its threshold moves with Vds.
- **Attempt 1.** Two 24 um fingers (half the density): +18 to +66 mV. 36 um: 0 to +31 mV.
- **Attempt 2.** With vcas from a casbias stack fed by twice M3 in triode, x_k rose to 0.73 V at
  ff_hot and the replica's cascode left saturation: -46 mV at ff_hot with 32 um.
- **Fix.** 32 um in two 16 um fingers (3/4 of the units' density) and the triode feed at 2/3 of
  M3: within 17 mV at every corner and at ff_hot with 1.62 V.

### 6.3 Half a decibel of gain lost to vcas

- **Failure.** With the trial's vcas decoupling (5.7 pF in the core, 1 pF in erdix_casbias), the
  gain at tt was 14.09 dB; an ideal source in place of erdix_casbias at the same vcas gave
  14.75 dB, and +3.57 dBm against +3.25 dBm at the compression drive at tt_hot_lowres.
- **Cause.** The thick cascodes' gate capacitance, about 1.9 pF in all, forms a divider with the
  vcas decoupling, so vcas moves with x by about a quarter of x's swing, and each cascode's
  effective Vgs and current transfer fall.
- **Fix.** A 0.33 pF MIM (8 x 20 um) in every half-cell, from vcas to vss beside its cascode,
  10.5 pF in all: gain +0.27 to +0.5 dB and output at the compression drive +0.06 to +0.14 dB
  at the 1.62 V corners.

### 6.4 Tone gain 0.29 dB from final at the wake time

- **Failure.** With the stack of entry 6.1 (Mc 1.26/0.5 in three fingers, ishift from M8 at
  2/3 of M3), the wake_gain bench on the extracted array gave 0.287 dB at ss_hot and 0.277 dB at
  tt_hot_lowres between the tone gain at the wake time and the final gain (project row: at most
  0.2 dB); 0.126 dB at tt.
- **Cause.** At release the stack pulls vcas down from vdd before the bias loop delivers icas,
  so with too little current in Mt it pulls vcas 0.15-0.2 V below its level (1.37 V against
  1.58 V at ss_hot, from an operating-point trace of the powerdown bench in a scratch deck).
  Only ishift brings it back, and at the hot 1.62 V corners ishift is a few microamps, so vcas
  and x_k were still 10-20 mV low when the core current had settled.
- **Fix.** M8 at twice M3 and Mc at nine fingers, three times both, so the pull-up is three
  times as strong at the same current density: 0.038 dB at ss_hot and 0.007 dB at
  tt_hot_lowres. Mt grew to three fingers (1.26/0.18) to keep x_k at ff_hot low enough for the
  replica (entry 6.2). The worst is now 0.124 dB at ss_cold, and the wake time 254-487 ns.

### 6.5 Array transconductance 83.0 mS at ff_hot

- **Failure.** The first drawing of the thick-cascode half-cell passed DRC and LVS, but
  `signoff run signoff/erdix_array.toml` failed its row array_gm (at least 85 mS): 88.00 mS at
  tt, 84.49 mS at ss_cold and 83.01 mS at ff_hot. The schematic gave 85.99 mS at ff_hot.
- **Cause.** The thick cascode's larger source capacitance at x and the larger gate capacitance
  lower the current transfer, and the drawn wiring takes about 3 % as on the thin-cascode core
  (g to vss 4.1 fF a half, x about 1 mS of the loss). The schematic had kept Cc at 116 fF.
- **Fix.** Cc grew to 7.05 x 11.2 um (163 fF, k about 0.87) and the half-cell's pitch by
  3.35 um: 92.43 / 88.23 / 87.72 mS at tt / ss_cold / ff_hot on the drawing.

### 6.6 vss return of the CS sources 0.37 dB on an RC extraction

- **Failure.** The first thick-cascode drawing (commit ef8aaa4), whose CS sources already
  carried one extra contact column on the left and three on the right, lost 0.366 dB of gain in
  the vss return by `make rc`, against the 0.15 dB that the redrawn half-cell was to reach
  (0.447 dB on the thin-cascode core). A hand estimate had given 0.14 dB.
- **Cause.** 93 % of the return lies in each CS finger's own source: 185 ohm a diffusion
  contact in Magic's technology file, 17 to a 6 um column, and 3.3 ohm of diffusion from the
  gate edge to the first column. The extra columns stood 0.17 um apart, and Magic merged them
  into one contact. The device bodies hang about 30 ohm from the pin on the switch strip's tap.
- **Attempt 2.** The extra columns at 0.175 um, so that Magic counts each, two on the left
  (Riso's implant, rule rpm.3, stops a third) and five on the right, under metal1 sheets and
  via1 arrays, and the replica's source widened too: 0.269 dB.
- **Attempt 3.** A p+ tap butted against each CS's right source, joined to the tap strip:
  0.260 dB. A wide tap band along the switch strip made the bodies worse (41-64 ohm), and
  staggered or closer columns gained nothing, since each column keeps 17 cuts and the pitch is
  already the least that keeps the columns apart.
- **Open.** The row stays in `signoff/pending` at 0.260 dB (run RC1). The floor of this CS
  geometry in Magic's model is about 0.25 dB (`doc/design.md`, section 8.6); a lower figure
  needs a wider CS.

### 6.7 Mismatched-load bench settled at T/16 cost as much as at T/64

- **Failure.** The plan settled each phase of the vswr bench at a T/16 step and kept T/64 for
  the measuring window. One phase at tt on the schematic (one-off runs of the bench with a
  scratch configuration) took 25-27 CPU-s with 8842 raw points, against 26-31 CPU-s and 9225
  points at T/64 throughout, and read the cascode's peak drain-source voltage at 3.151 V
  against 3.134 V (3.135 V at T/256).
- **Cause.** ngspice has one maximum step for a whole transient, so the window's T/64 came
  from a source's PWL corners every T/64. After every corner ngspice cuts the next step to a
  tenth and drops to first order, so the window held about 4.5 points a T/64 and the settling
  gained little.
- **Fix.** T/64 throughout, and the settling and the window shortened instead: 32 ns and 12
  periods against 63 ns and 24 periods moved the peaks by at most 1.1 mV and the power spread
  by 0.007 dB at ff_cold on the extracted array, at half the time. The same 32 ns settling
  moved the compression bench's output by at most 0.004 dB and its stress by 1.6 mV at
  ss_cold and ff_cold in both bands.

### 6.8 CI took 32 min 50 s

- **Failure.** Run R4, `make test` as CI runs it at commit f1a9251 on this 8-core machine
  with nothing beside it, took 1970 s of wall time and 190 CPU-minutes (the specification aims
  at 30 minutes): pytest 86 s, the spec check 1428 s, the faults check 449 s.
- **Cause.** The new vswr benches add 26 CPU-minutes at the three stress corners. Every
  transient also paid for the 38 CS-sized dummies of the thin-cascode core's ring (76 devices
  of 287); with them a compression run at tt took 96 CPU-s, without them 61 CPU-s. And the
  sign-off starts each bench's runs in the order of the first row that names it, so the long
  wake-gain and vswr runs started last and the spec check ended with cores idle for about
  three minutes.
- **Fix.** The dummies cut to the eight beside the rows' end CS devices (`doc/design.md`,
  section 8.1), pytest run beside the sign-off, and the wake-gain and vswr rows placed first
  among the project's rows. Run R5 at commit 4b707cc, with the first two, took 1732 s and
  176 CPU-minutes (spec check 1344 s, faults 385 s); the third change and the mismatch samples'
  skipping of the code-8 pin sets came after it, and CI's own time is given in the closing note.
