# Erdix datasheet

Programmable-gain PA driver, 1.9 GHz and 900 MHz bands, SKY130

## 1. Description

Erdix drives the external power amplifier of an NB-IoT transmitter from the on-chip modulator.
It is one single-ended cascode stage split into 16 equal segments that share one drain, and
16 static thermometer enable pins set the gain in 16 steps. Its input is terminated on chip in
about 47 ohm. Its output is the open cascode drain, fed and matched to 50 ohm on the board by
a choke, a shunt capacitor and a series inductor. The board chooses the band: the same die
covers 1.7-2.1 GHz on the 1.9 GHz board and 0.8-1.0 GHz on the 900 MHz board (section 6).
A constant-gm beta multiplier biases the
segments through a replica mirror, and a replica stack sets the cascode gate voltage. The
common-source devices are thin-oxide nfet_01v8 and the cascodes thick-oxide nfet_g5v0d10v5, so
the drain's peaks at full swing and into a mismatched load stay within the devices' model
ranges (sections 3.1, 4.4 and 4.7). Every cascode gate stays biased at every code, so off
segments see the same stress as on segments.

```
 vdd ───────┬──────────────────────────────────────────────────┐
            │                                                  │ choke Lch (board)
  erdix_cgm ┤ ibias ─► replica mirror ─ vbias ───────────┐     │
    ▲       │ icas, ishift ─► erdix_casbias ─ vcas ─┐    │     │
 pd ┴──────────────────────┘                        ▼    ▼     │
 rfin ──┬──────────────────────────────────►  erdix_array ─────┴── rfout ── board: Cp, DC block,
        │                                   16 x erdix_unit                 Lm, 50 ohm load
   erdix_term                               en0 .. en15 (drawn core)
```

The main figures at the typical corner are given below for each board (run R5 of section
4.1). Each is marked by its source: extracted (the array simulated from its Magic
extraction, capacitance only, with the termination and both bias blocks as schematics), or
model (the Python model of section 4.5, fitted to extracted-array sweeps at the same corner).
A dash marks a figure that does not depend on the board and was run on the 1.9 GHz board only.

| Parameter | 1.9 GHz board, tt | 900 MHz board, tt | Source |
|---|---|---|---|
| Power gain at the band's centre, code 16 | 14.4 dB | 14.6 dB | extracted |
| Gain steps | 16, monotonic, each within 0.06 dB of 20log10(N/(N-1)) for N = 4..16 | 16, monotonic, each within 0.05 dB | extracted |
| Output power at the compression drive (4 dBm - gain) | +3.8 dBm | +3.8 dBm | extracted |
| Cascode RMS drain-gate stress at the rated input (+8 dBm) | 1.33 V | 1.34 V | extracted |
| Rated RF input (absolute maximum, any load up to 3:1) | +8 dBm | +8 dBm | extracted |
| Output 1 dB compression point, code 16 | +8.6 dBm | +8.7 dBm | model (from the sweep) |
| ACLR1, 12-tone NB-IoT uplink, 6 dB below the 1 dB point | -43.4 dBc | -44.2 dBc | model |
| EVM, 3 dB below the 1 dB point | 2.9 % (the test signal's own floor against ideal QPSK is 5.4 %) | 2.9 % | model |
| S11 over the input band, worst code | -10.7 dB (1.7-2.1 GHz) | -15.9 dB (0.8-1.0 GHz) | extracted |
| Supply power, no drive | 29.6 mW | - | extracted |
| Off current, pd high | 0.024 uA | - | extracted |
| Wake-up, pd low to the core current within 1 % | 345 ns | - | extracted |
| Drawn array area (without the bias blocks and termination) | 37,767 um2 (157.9 x 239.2 um) | - | layout |

## 2. Pins

The top subcircuit `erdix` (`spice/erdix.spice`) has the pins below.

| Pin | Type | Function |
|---|---|---|
| rfin | RF input | from a 50 ohm source, 1.7-2.1 GHz or 0.8-1.0 GHz as the board sets; DC at 0 V through the on-chip termination |
| rfout | RF output | shared drain of the thick-oxide cascodes; DC through the board's choke, 23.6 mA at most |
| en0 .. en15 | digital inputs, static | segment enables, 1.8 V CMOS; code N is any N pins high |
| pd | digital input | power-down, 1.8 V CMOS, high = off; an open pin reads high (weak pull-up, 0.3-2 uA while driven low) |
| vdd | supply | 1.62-1.98 V |
| vss | ground | ground and RF ground |

Erdix contains no logic. Each enable pin drives one segment directly, through the segment's own
inverter and select switch, and pd drives one small inverter inside each bias block. Every segment is drawn as two halves placed point-symmetric about
the centre of the array, so every segment, and every set of N segments, has its centroid at the
centre, and every segment's gate bias comes from one rail that carries no DC. Any N pins high
therefore give the gain of code N, and no decoder is needed. Code 8 from four pin sets split by
the position of the segments' switches along the bias rail (the strip's left and right halves,
its outer and inner column pairs) gives gains within 0.002 dB of each other at every corner
(limit 0.1 dB, run R5). That extraction holds capacitance only, so it shows no drop along the
rail; an RC extraction (run RC1) puts every segment's switched bias within 0.1 uV of the
replica's gate. The pins are static: the gain is set while no signal is sent.

## 3. Ratings and operating conditions

### 3.1 Absolute maximum ratings

Erdix survives the conditions below without damage; it is specified only under the operating
conditions of section 3.2. Each rating gives its reason. The rated RF input is the drive of the
compression bench's full swing (section 4.4) and of the mismatched-load bench (section 4.7), so
the stress rows hold at every drive that the datasheet allows.

| Parameter | Min | Max | Unit | Reason |
|---|---|---|---|---|
| Supply vdd to vss | 0 | 1.98 | V | the select switches, enable inverters, pd gates and bias mirrors hold the whole supply across thin oxide, so no rating lies above the operating range; below 0 V the n-wells and the substrate conduct |
| Available RF input at rfin, 50 ohm source | | +8 | dBm | at +8 dBm, code 16, into 50 ohm and into a 3:1 load at any phase, the thin CS devices stay within 1.66 V peak (their model range is 1.95 V), the thick cascodes within 3.14 V gate-drain and 3.97 V drain-source (ranges 5.5 V and 11 V), and the cascode's RMS drain-gate stress is at most 1.55 V (limit 1.8 V), runs R5 and VS1 |
| Load VSWR at the rated input | | 3:1 | | any phase, both bands (section 4.7) |
| rfin, DC | | 0 | V | the termination holds rfin at 0 V through 47 ohm, so rfin is fed through a coupling capacitor; the CS gates see it through Cc, a MIM rated to 5 V |
| rfout, instantaneous | 0 | 6.4 | V | only the thick cascodes' drains reach rfout; their gate-drain rule of 5.0 V above vcas (1.41 V at least) gives 6.4 V; into 3:1 at the rated input rfout reaches about 4.0 V |
| rfout, DC | | vdd | V | fed from vdd through the board's choke |
| en0 .. en15, pd | 0 | vdd | V | inputs of thin-oxide CMOS gates |
| Temperature | -40 | 110 | C | the range over which Erdix is simulated |

### 3.2 Operating conditions

The driver is specified over the ranges below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 110 | C |
| Frequency, 1.9 GHz board | 1.7 | 1.9 | 2.1 | GHz |
| Frequency, 900 MHz board | 0.8 | 0.9 | 1.0 | GHz |
| Source and load impedance | | 50 | | ohm |

The output network below sits on the board and is part of every figure. Its values set the
band; each inductor is modelled with a Q of 20 at its band's centre (series R = 2 pi f L / 20
at every frequency, DC drop included). Both boards present Rd = 100 ohm at rfout at their
centre frequency with the IP's own capacitance at rfout counted (`benches/fixture/pa_load.spice`
and `benches/fixture/pa_load_900.spice`). The rfout_cap bench measures that capacitance on the
extracted array, the IP alone at code 16: 1.024 pF at 1.9 GHz and 1.021 pF at 0.9 GHz at tt,
0.99-1.06 pF over the corners (run R5). Cp is the total that the network needs at rfout (1.961 pF
and 4.141 pF) less the IP's part.

| Part | 1.9 GHz board | 900 MHz board | Connection |
|---|---|---|---|
| Lch | 6 nH, 3.58 ohm series | 12.66 nH, 3.58 ohm series | vdd to rfout (choke) |
| Cp | 0.935 pF | 3.118 pF | rfout to ground |
| Cblk | 1 uF | 1 uF | rfout to Lm (DC block) |
| Lm | 4.5 nH, 2.69 ohm series | 9.50 nH, 2.69 ohm series | Cblk to the 50 ohm load |

The corners of the sign-off are listed below. The slow corners take high resistors and
capacitors and the fast corners low ones. tt_hot_lowres is the project's own corner for
headroom with a high constant-gm current.

| Corner | Process | vdd (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 110 | high |
| ff_cold | ff | 1.98 | -40 | low |
| ff_hot | ff | 1.98 | 110 | low |
| tt_hot_lowres | tt | 1.62 | 110 | low |

## 4. Electrical characteristics, 1.9 GHz board

### 4.1 Runs

Every figure of this section names the run that made it. The runs are listed below. In all of
them the array `erdix_array` is simulated from its Magic extraction (capacitance only, except run
RC1) and erdix_term, erdix_cgm and erdix_casbias from their SPICE netlists, with the board of
section 3. signoff labels these rows "on the schematic" because three of the four blocks are
schematic.

| Run | Command | Date |
|---|---|---|
| R5 | `make test` at commit 4b707cc: `signoff run` on `signoff/erdix.toml` (spec, lock and faults) and on `signoff/erdix_array.toml` | 2026-12-21 |
| VS1 | `make vswr` at commit 03598dc: the mismatched-load benches at ss_cold, ss_hot and tt_hot_lowres | 2026-12-21 |
| RC1 | `make rc` at commit 03598dc: the array extracted with resistance, at tt | 2026-12-21 |
| X9 | `make crossings` at commit 03598dc: 18 crossings of the ranges, outside the sign-off (`doc/crossings.md`) | 2026-12-21 |

Commit 03598dc differs from 4b707cc only in the steps bench, whose mismatch samples no longer
run the code-8 pin sets (a row judged on the nominal run), and in the order of the project's
rows; no figure of run R5 depends on either. The figures of the thin-oxide cascode that this
datasheet compares with come from run R3 (`signoff run signoff/erdix.toml --only spec` at commit
b11a34c, 2026-12-21).

### 4.2 Gain and steps

Gain is |S21|^2 at 1.9 GHz between the 50 ohm source and load. The table gives it for codes
16, 8, 4 and 1 at each corner, with the smallest step, the largest step error
|G(N) - G(N-1) - 20log10(N/(N-1))| over N = 4..16 and the spread of code 8 over the four pin
sets of section 2 (run R5, extracted).

| Corner | Code 16 (dB) | Code 8 (dB) | Code 4 (dB) | Code 1 (dB) | Smallest step (dB) | Largest step error (dB) | Code 8 pin spread (dB) |
|---|---|---|---|---|---|---|---|
| tt | 14.38 | 8.74 | 2.92 | -8.94 | 0.514 | 0.054 | 0.001 |
| ss_cold | 14.50 | 8.76 | 2.89 | -9.01 | 0.526 | 0.041 | 0.001 |
| ss_hot | 14.21 | 8.55 | 2.71 | -9.14 | 0.517 | 0.052 | 0.001 |
| ff_cold | 14.46 | 9.02 | 3.30 | -8.49 | 0.491 | 0.081 | 0.002 |
| ff_hot | 13.18 | 7.78 | 2.07 | -9.70 | 0.486 | 0.085 | 0.001 |
| tt_hot_lowres | 13.39 | 7.96 | 2.23 | -9.57 | 0.488 | 0.078 | 0.002 |
| Limit | >= 10 | | | | >= 0 | <= 0.5 | <= 0.1 (project) |

Over 30 fixed-seed mismatch samples at each of the five locked corners (150 in all, run R5),
the smallest step is 0.482 dB and the largest step error 0.118 dB, untrimmed. Code 1 lies 0.6
to 1.2 dB above 20log10(1/16) from code 16. The step rows start at N = 4 and do not cover
codes 1 to 3. The pin sets are split by switch position, and on the capacitance-only extraction
they give the same gain within 0.002 dB; the thin-cascode core's sets (en0..en7 against
en8..en15, the halves of its inner and outer rows) differed by up to 0.045 dB (run R3).
Against the thin-oxide cascode (run R3) the gain at code 16 is 0.42 dB higher at tt and
0.56 dB higher at ff_hot, the worst corner.

![Gain per code](gain_codes.png)

### 4.3 Input match and stability

The table gives the worst S11 over 1.7-2.1 GHz and the worst Rollett K and |delta| over
0.1-6 GHz, each over all 16 codes (run R5, extracted).

| Corner | S11 (dB) | K | \|delta\| |
|---|---|---|---|
| tt | -10.68 | 3.98 | 0.573 |
| ss_cold | -10.64 | 3.58 | 0.590 |
| ss_hot | -10.35 | 3.62 | 0.606 |
| ff_cold | -10.23 | 5.21 | 0.551 |
| ff_hot | -10.73 | 5.51 | 0.561 |
| tt_hot_lowres | -10.74 | 5.23 | 0.560 |
| Limit | <= -8 | > 1 | < 1 |

S11 is 0.3-0.4 dB worse than with the thin-oxide cascode (-10.99 dB at tt, run R3), because the
larger coupling capacitors and the taller half-cells add input capacitance (471 fF of wiring on
rfin against 369 fF). K is lowest at code 16 near the gain peak.

![S11 and K at tt](sparam.png)

### 4.4 Compression, stress and supply

The compression row drives a 1.9 GHz tone at an available power D of 4 dBm minus that corner's
small-signal gain, at code 16. The same bench then drives the full swing, the larger of D + 14 dB
and the rated input of section 3.1, which is the rated +8 dBm at every corner. D + 14 dB lies at
least 2 dB above the highest envelope peak that the model's EVM point reaches (at most
D + 10.5 dB, section 4.5). The table gives the output power at both drives, the cascode's RMS
drain-gate stress sqrt(v^2/2 + (vdd - vcas)^2) (or the waveform RMS, if larger), its peak
drain-source voltage, the smallest margin of x_k above the CS's Vdsat over the RF cycle at D,
and the DC core current into rfout (run R5, extracted). The stress row's figure is the larger
of the two drives, which is always the full swing.

| Corner | D (dBm) | Output at D (dBm) | Stress at D (V) | Full swing (dBm) | Output at full swing (dBm) | Stress at full swing (V) | Peak Vds at D (V) | Peak Vds at full swing (V) | x_k above the CS's Vdsat at D (V) | Core current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -10.38 | +3.78 | 0.59 | +8.00 | +11.74 | 1.33 | 1.98 | 2.92 | 0.137 | 15.9 |
| ss_cold | -10.50 | +3.54 | 0.54 | +8.00 | +10.45 | 1.14 | 1.92 | 2.67 | 0.059 | 11.3 |
| ss_hot | -10.21 | +3.57 | 0.52 | +8.00 | +10.35 | 1.11 | 1.78 | 2.44 | 0.065 | 16.0 |
| ff_cold | -10.46 | +3.83 | 0.77 | +8.00 | +12.60 | 1.55 | 2.24 | 3.37 | 0.133 | 16.3 |
| ff_hot | -9.18 | +3.86 | 0.61 | +8.00 | +12.57 | 1.47 | 1.98 | 3.03 | 0.213 | 23.4 |
| tt_hot_lowres | -9.39 | +3.59 | 0.51 | +8.00 | +10.70 | 1.16 | 1.75 | 2.45 | 0.057 | 23.6 |
| Limit | | >= +3 | | | | <= 1.8 | | reported | >= 0 (project) | |

The cascode is the thick-oxide nfet_g5v0d10v5, whose model range is 5.5 V at the gate and 11 V
at the drain, so its peak drain-source voltage at the rated input (at most 3.37 V, ff_cold) and
into a 3:1 load (section 4.7) lies well inside it. The thin-oxide cascode of run R3 reached
3.28 V against a 1.95 V range at D + 14 dB. The locked RMS row holds at the rated input with
0.25 V to spare.

Compression at 1.62 V leaves the most margin where the thick cascode needs it: at the four
1.62 V corners the output at D is +3.54 dBm (ss_cold), +3.57 dBm (ss_hot), +3.59 dBm
(tt_hot_lowres) and +3.66 dBm (ff_hot at 1.62 V, project row), each 0.54-0.66 dB above the
limit (run R5). The thin-oxide cascode gave +3.62, +3.76, +3.81 and +3.81 dBm (run R3). The
cascode bias keeps erdix_cgm's icas mirror device 0.80-1.50 V above its Vdsat and the
replica's x within 15 mV of the units' at every corner (project rows, `doc/design.md`,
section 4).

Supply power with all segments on and no drive is 29.6 mW at tt (limit 42 mW). After a VDD ramp
of 10 ns or 10 us, and after the beta multiplier is held at zero current and released, the
bias starts at every corner (lowest core current 11.3 mA at ss_cold, limit 9.5 mA), and it
settles from a current kick in 137-196 ns (limit 300 ns, run R5).

### 4.5 Linearity (model)

The model (`model/`) is a memoryless AM/AM and AM/PM model with additive output noise, fitted
at each corner to transistor sweeps of codes 16 and 8 made in the same run (section 9 of
`doc/design.md`). The test signal is the NB-IoT 12-tone uplink: 12 subcarriers at 15 kHz,
QPSK, DFT-spread, pulse-shaped so that its own ACLR1 is -106.5 dBc. Its PAPR at the 0.01 %
point is 6.58 dB. ACLR1 is the power in the 180 kHz channel 200 kHz from the carrier over that
in the 180 kHz main channel, the worse side. Each operating point is set by the average
output relative to that corner's own output 1 dB compression point, which is taken against
the small-signal gain from `.ac`. The table gives the figures of run R5 (model, on
extracted-array sweeps).

| Corner | OP1dB code 16 (dBm) | OP1dB code 8 (dBm) | ACLR1 code 16 (dBc) | ACLR1 code 8 (dBc) | EVM (%) | Agreement at D - 6 dB (dB) | Agreement near OP1dB (dB) |
|---|---|---|---|---|---|---|---|
| tt | +8.58 | +4.91 | -43.4 | -42.9 | 2.92 | 0.000 | 0.002 |
| ss_cold | +6.20 | +1.59 | -42.9 | -42.7 | 2.48 | 0.002 | 0.001 |
| ss_hot | +6.22 | +2.36 | -43.1 | -42.8 | 2.66 | 0.000 | 0.001 |
| ff_cold | +9.64 | +5.64 | -43.5 | -42.9 | 2.75 | 0.005 | 0.002 |
| ff_hot | +9.60 | +7.26 | -42.7 | -42.9 | 3.35 | 0.004 | 0.002 |
| tt_hot_lowres | +6.25 | +3.71 | -43.1 | -42.6 | 2.72 | 0.001 | 0.000 |
| Limit | | | <= -33 | <= -33 (stretch) | <= 3.4 (stretch) | <= 0.5 | <= 0.5 (project) |

ACLR1 is taken at an average output 6 dB below the 1 dB point, and EVM at 3 dB below it with
the output noise added. EVM is measured against the undistorted, shaped test signal through
the same demodulation. The shaping filter that keeps the signal's own ACLR1 below -50 dBc spans
about four symbols, far longer than the cyclic prefix, so the undistorted signal is itself
5.43 % from the ideal QPSK points at every corner. A receiver that compares with the ideal
points sees that floor beside the EVM above. Agreement is the difference between the model and
a transistor run at two points left out of the fit: an available input 6 dB below the
compression drive, where the stage is still nearly linear, and the sweep level of code 16
nearest its 1 dB point. The largest fit residual is 0.015 dB in AM/AM. At tt, code 16 reaches
the 1 dB point with about 3 degrees of AM/PM. Against the thin-oxide cascode (run R3) the 1 dB
point lies 0.5-1.6 dB lower, most at the 1.62 V corners, because the thick cascode's larger
Vdsat takes headroom, and ACLR1 is up to 2.7 dB worse (0.3 dB better at ff_cold), still at
least 9.7 dB inside its limit.

At code 8 the off segments' gates are held by a weak pull-down while their coupling capacitors
carry the drive. At the envelope's peak of the code-8 ACLR1 point, an off gate reaches 0.16-0.29 V
over the corners (0.21 V at tt, run R5), well below the threshold voltage.

![AM/AM and AM/PM at tt](am_am_pm.png)

![Output spectrum at tt, code 16](spectrum.png)

### 4.6 Output noise (estimate)

The output noise density at 1.9 GHz and code 16 is given below, into the 50 ohm load with a
50 ohm source (run R5). It comes from `.noise` at the operating point without drive, because
ngspice has no periodic noise analysis. It is therefore an estimate that leaves out noise
folded by the large signal. The termination's resistor carries 23-30 % of it and the source
resistor about as much.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | tt_hot_lowres |
|---|---|---|---|---|---|---|
| Output noise (dBm/Hz) | -153.4 | -154.6 | -152.9 | -154.2 | -153.3 | -153.1 |

### 4.7 Mismatched load, both bands

The external PA's input is not 50 ohm at every frequency and power, so Erdix is checked at the
rated input (+8 dBm available) into a 3:1 load (a reflection of 0.5 behind the board's output
network) at every 45 degrees of its phase, at code 16, in both bands (vswr benches, section 7.8
of `doc/design.md`). The table gives, over the eight phases, the largest voltage across the
named pairs of the thin CS devices (gate-drain, gate-source, drain-source of both halves of
segments 0, 7, 8 and 15) and of the thick cascodes (gate-drain, gate-source, drain-source), and
the output power delivered to the load at its lowest and highest phase. The stress corners run
in the sign-off (run R5); the other three corners run in `make vswr` (run VS1). Static CMOS (the
select switches and inverters) holds the supply by design and is not judged by these limits.

| Band, corner | CS g-x (V) | CS g-vss (V) | CS x-vss (V) | Cascode g-d (V) | Cascode g-s (V) | Cascode d-s (V) | Output, lowest and highest phase (dBm) | Run |
|---|---|---|---|---|---|---|---|---|
| 1.9 GHz, tt | 1.57 | 1.58 | 0.79 | 2.61 | 1.44 | 3.47 | +8.5, +11.6 | R5 |
| 1.9 GHz, ss_cold | 1.60 | 1.60 | 0.58 | 2.21 | 1.38 | 3.17 | +7.4, +9.6 | VS1 |
| 1.9 GHz, ss_hot | 1.63 | 1.64 | 0.79 | 2.10 | 1.46 | 2.94 | +7.3, +9.8 | VS1 |
| 1.9 GHz, ff_cold | 1.46 | 1.47 | 0.72 | 3.14 | 1.32 | 3.97 | +9.4, +12.2 | R5 |
| 1.9 GHz, ff_hot | 1.52 | 1.53 | 1.08 | 2.90 | 1.54 | 3.64 | +9.3, +12.7 | R5 |
| 1.9 GHz, tt_hot_lowres | 1.56 | 1.57 | 0.88 | 2.15 | 1.46 | 2.95 | +7.5, +10.8 | VS1 |
| 0.9 GHz, tt | 1.61 | 1.62 | 0.82 | 2.63 | 1.45 | 3.46 | +8.5, +11.9 | R5 |
| 0.9 GHz, ss_cold | 1.59 | 1.59 | 0.59 | 2.18 | 1.38 | 3.13 | +7.3, +9.6 | VS1 |
| 0.9 GHz, ss_hot | 1.66 | 1.66 | 0.83 | 2.09 | 1.47 | 2.91 | +7.3, +10.1 | VS1 |
| 0.9 GHz, ff_cold | 1.48 | 1.49 | 0.73 | 3.13 | 1.32 | 3.96 | +9.3, +12.4 | R5 |
| 0.9 GHz, ff_hot | 1.55 | 1.56 | 1.10 | 2.88 | 1.56 | 3.59 | +9.3, +12.9 | R5 |
| 0.9 GHz, tt_hot_lowres | 1.58 | 1.58 | 0.91 | 2.15 | 1.47 | 2.92 | +7.5, +11.0 | VS1 |
| Limit (project) | 1.95 | 1.95 | 1.95 | 5.0 | 5.0 | 10.5 | reported | |

The thin CS devices stay within 1.66 V against their model range of 1.95 V, highest at ss_hot
(0.9 GHz), where the gate bias is highest. The thick cascodes' gate-drain voltage is largest at
ff_cold (3.14 V at 1.9 GHz), and their drain-source voltage at most 3.97 V, far inside their
ranges. The output power moves by 2.2-3.6 dB over the phases, as the load's impedance at the
drain moves between high and low.

## 5. Power-down and wake-up

Pin pd high turns Erdix off: both bias blocks are held at zero current, vbias is pulled to vss
and vcas to vdd, so every segment is off whatever its enable pin, and the cascodes hold no
drain-gate voltage. pd low brings Erdix back. Its wake-up is defined by a time that the bias
meets at every corner, not by a clocked sequence: the transmitter's timer only has to allow
1 us between pd falling and the first symbol. An open pd pin reads high through a weak pull-up,
so an unconnected Erdix stays off. rfin keeps its 47 ohm termination in both states. The
figures of this section come from the 1.9 GHz board; the bias does not see the board, and S11
and S21 in power-down on the 900 MHz board are in section 6.3.

### 5.1 Off state and wake-up

The table gives the off current, I(vdd) + I(rfout) 2 us after pd rises with all enables high,
the wake time from pd falling through vdd/2 until the core current stays within 1 % of its
final value, the core current then, and the core current's largest value over its final value
after release and after a 10 ns VDD ramp with pd low (run R5, powerdown bench, extracted).

| Corner | Off current (uA) | Wake time (ns) | Core current after wake-up (mA) | Overshoot after release (x) | Overshoot after a 10 ns ramp (x) | Turn-off to 1 % (ns) |
|---|---|---|---|---|---|---|
| tt | 0.024 | 345 | 15.9 | 1.000 | 1.009 | 8 |
| ss_cold | 0.018 | 410 | 11.3 | 1.003 | 1.002 | 8 |
| ss_hot | 0.082 | 490 | 16.0 | 1.000 | 1.000 | 14 |
| ff_cold | 0.016 | 257 | 16.2 | 1.000 | 1.015 | 4 |
| ff_hot | 1.92 | 353 | 23.4 | 1.000 | 1.004 | 8 |
| tt_hot_lowres | 0.26 | 447 | 23.6 | 1.000 | 1.000 | 12 |
| Limit | <= 1 at tt, <= 10 | <= 1000 | >= 9.5 | <= 1.2 (project) | <= 1.2 (project) | reported |

The off current is leakage and rises steeply with temperature; the review of the power-down
plan found most of it in the bias mirror's LVT PMOS devices (not split by device here). The
wake time is set by the start-up of the bias loop and by vcas, which the casbias stack first
pulls down from vdd, 0.2-0.35 V below its level before the bias loop delivers its current, and
then brings back up; a vcas interlock in the bias block holds the segments off until vcas is
within 0.2-0.4 V of its level, so the core current rises to its final value from below. The
wake time is 33-73 ns longer than with the thin-oxide cascode (run R3).

### 5.2 Gain during wake-up

A -30 dBm tone at 1.9 GHz runs through the wake-up, and its gain is read over a sliding window
of one period and compared with the final gain from `.ac` (run R5, wake_gain bench, extracted).
The table gives the gain's distance from final at the wake time, its largest value after
release above final, and, at the compression drive D, the drop of the output 100-150 ns after
pd rises.

| Corner | Wake time in this bench (ns) | Gain from final at the wake time (dB) | Largest gain above final (dB) | Final gain (dB) | Output drop when pd rises under drive (dB) |
|---|---|---|---|---|---|
| tt | 343 | 0.107 | 0.039 | 14.38 | 60.0 |
| ss_cold | 406 | 0.124 | 0.057 | 14.50 | 66.0 |
| ss_hot | 487 | 0.091 | 0.028 | 14.21 | 55.3 |
| ff_cold | 254 | 0.036 | 0.056 | 14.46 | 66.4 |
| ff_hot | 350 | 0.048 | 0.039 | 13.18 | 54.8 |
| tt_hot_lowres | 446 | 0.016 | 0.019 | 13.39 | 54.5 |
| Limit | | <= 0.2 (project) | <= 0.5 (project) | | >= 20 (project) |

No burst reaches the PA: the gain never stands more than 0.06 dB above its final value. The
largest gain above final includes the bench's grid error, about 0.02 dB (a T/16 grid). At the
wake time the gain still lies up to 0.12 dB below final (ss_cold), as x_k follows vcas back up;
with the thin-oxide cascode it was within 0.03 dB (run R3, `doc/failures.md`, entry 6.4).

![Wake-up at tt and ss_cold](wake_up.png)

### 5.3 Power-down: match, isolation and stress

In power-down the modulator still sees the termination, and the PA sees an isolated input. The
table gives S11 over 1.7-2.1 GHz and S21 at 1.9 GHz with pd high at code 16 (run R5, sparam
bench), and the largest drain-gate voltages of the cascodes (rfout - vcas) and of the CS
devices (x - g, eight halves of units 0, 7, 8 and 15) in power-down (run R5, powerdown bench).

| Corner | S11 off (dB) | S21 off (dB) | Cascode drain-gate off (V) | CS drain-gate off (V) |
|---|---|---|---|---|
| tt | -13.7 | -36.5 | -0.11 | 1.23 |
| ss_cold | -13.6 | -37.0 | -0.10 | 0.89 |
| ss_hot | -12.8 | -36.4 | -0.10 | 1.20 |
| ff_cold | -12.7 | -37.6 | -0.12 | 1.29 |
| ff_hot | -13.6 | -37.1 | -0.12 | 1.60 |
| tt_hot_lowres | -13.6 | -37.1 | -0.10 | 1.25 |
| Limit | <= -8 (project) | <= -20 (project) | <= 1.8 (project) | <= 1.8 (project) |

The cascode's drain-gate voltage is about 0 V, read -0.1 V in the bench while the board's DC
block settles after the core current stops. The CS drain sits at vcas less a cascode threshold
while its gate is at 0 V. The replica's cascode in the drawn core has vcas (vdd) on its gate
and vbias (vss) on its drain, the stress of any inverter's NMOS with its input high and its
output low (1.62-1.98 V, reported).

### 5.4 Mode changes

The powerdown bench also runs the mode changes below at every corner (run R5).

| Case | Figure | Worst (corner) | Limit (project) |
|---|---|---|---|
| 50 ns pd pulse | core current after it against before | 0.010 % (ff_cold) | <= 1 % |
| 10 ns VDD ramp with pd high | off current after the ramp | 0.033 uA at tt, 1.92 uA (ff_hot) | <= 1 uA at tt, <= 10 uA |
| 10 ns VDD ramp with pd high | largest core current during it | 1.93 uA (ss_hot) | reported |
| 10 ns VDD ramp with pd open | off current after the ramp | 0.033 uA at tt, 1.92 uA (ff_hot) | <= 10 uA |
| enables low and high again with pd high | shift of the core current | 0.026 uA (ss_hot) | <= 0.1 uA |
| enables low and high again with pd high | off current | 0.022 uA at tt, 1.91 uA (ff_hot) | <= 1 uA at tt, <= 10 uA |
| release after a VDD ramp in power-down and enables changed | wake time, overshoot | within the rows of section 5.1 | |

## 6. 900 MHz band

### 6.1 Board and runs

The same die covers 0.8-1.0 GHz on the 900 MHz board of section 3 (choke 12.66 nH, shunt
3.118 pF, series 9.50 nH, each inductor Q = 20 at 0.9 GHz). The board presents Rd = 100 ohm at
rfout at 0.9 GHz with the IP's own 1.02 pF at rfout counted. The specification's ten rows of the
band (gain, monotonic steps, step error, S11, K, |delta|, compression, stress, ACLR1 and model
agreement) and the project's rows beside them are run at 0.9 GHz at every corner, on the
extracted array, by the benches steps_900, sparam_900, compression_900 and model_900, which run
the 1.9 GHz benches' analysis on this board, and the mismatched load by vswr_900 (section 4.7)
(run R5). The mismatch samples of the step rows stay at 1.9 GHz: mismatch belongs to the units
and their bias, not to the band (section 4.2). The off state, the wake-up and the supply power
do not depend on the board and are given in sections 4.4 and 5.

### 6.2 Gain and steps

Gain is |S21|^2 at 0.9 GHz between the 50 ohm source and load. The table gives it for codes 16,
8, 4 and 1 at each corner, with the smallest step, the largest step error over N = 4..16 and
the spread of code 8 over the four pin sets of section 2 (run R5, extracted).

| Corner | Code 16 (dB) | Code 8 (dB) | Code 4 (dB) | Code 1 (dB) | Smallest step (dB) | Largest step error (dB) | Code 8 pin spread (dB) |
|---|---|---|---|---|---|---|---|
| tt | 14.63 | 8.97 | 3.12 | -8.81 | 0.517 | 0.046 | 0.002 |
| ss_cold | 14.75 | 9.00 | 3.11 | -8.85 | 0.528 | 0.035 | 0.002 |
| ss_hot | 14.63 | 8.91 | 3.04 | -8.90 | 0.523 | 0.040 | 0.002 |
| ff_cold | 14.64 | 9.20 | 3.48 | -8.35 | 0.491 | 0.077 | 0.004 |
| ff_hot | 13.46 | 8.02 | 2.30 | -9.54 | 0.490 | 0.076 | 0.005 |
| tt_hot_lowres | 13.66 | 8.17 | 2.41 | -9.44 | 0.495 | 0.069 | 0.002 |
| Limit | >= 10 | | | | >= 0 | <= 0.5 | <= 0.1 (project) |

Every step over N = 4..16 lies within 0.08 dB of 20log10(N/(N-1)) at every corner. The gain at
each corner is 0.18-0.42 dB above the 1.9 GHz gain of section 4.2, and code 1 lies 0.5 to
1.1 dB above 20log10(1/16) from code 16, as at 1.9 GHz.

### 6.3 Input match, stability and power-down

The table gives the worst S11 over 0.8-1.0 GHz and the worst Rollett K and |delta| over
0.1-6 GHz, each over all 16 codes, and S11 over 0.8-1.0 GHz and S21 at 0.9 GHz with pd high at
code 16 (run R5, extracted).

| Corner | S11 (dB) | K | \|delta\| | S11 in power-down (dB) | S21 in power-down (dB) |
|---|---|---|---|---|---|
| tt | -15.92 | 7.94 | 0.583 | -19.1 | -42.7 |
| ss_cold | -16.16 | 7.28 | 0.600 | -19.7 | -43.2 |
| ss_hot | -15.44 | 6.99 | 0.616 | -18.1 | -42.5 |
| ff_cold | -13.91 | 11.01 | 0.560 | -15.3 | -43.7 |
| ff_hot | -15.63 | 11.20 | 0.571 | -18.0 | -43.3 |
| tt_hot_lowres | -15.45 | 9.84 | 0.570 | -18.1 | -43.2 |
| Limit | <= -8 | > 1 | < 1 | <= -8 (project) | <= -20 (project) |

K stays above 6.9 and |delta| below 0.62 at every code and corner. The power-down match and
isolation are better than at 1.9 GHz (section 5.3), since the input and output capacitances
shunt less at 0.9 GHz.

![Gain per code, S11 and K on the 900 MHz board](band_900.png)

### 6.4 Compression and stress

The compression row drives a 0.9 GHz tone at D = 4 dBm less that corner's small-signal gain at
0.9 GHz, at code 16, and the same bench then drives the full swing, the larger of D + 14 dB and
the rated input, as in section 4.4. The table gives the output power at both drives, the
cascode's RMS drain-gate stress, its peak drain-source voltage, the margin of x_k above the CS's
Vdsat at D and the core current (run R5, extracted). The stress row's figure is the larger of
the two drives, which is always the full swing.

| Corner | D (dBm) | Output at D (dBm) | Stress at D (V) | Full swing (dBm) | Output at full swing (dBm) | Stress at full swing (V) | Peak Vds at D (V) | Peak Vds at full swing (V) | x_k above the CS's Vdsat at D (V) | Core current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -10.63 | +3.81 | 0.59 | +8.00 | +11.81 | 1.34 | 1.98 | 2.92 | 0.135 | 15.9 |
| ss_cold | -10.75 | +3.53 | 0.54 | +8.00 | +10.37 | 1.13 | 1.92 | 2.63 | 0.059 | 11.3 |
| ss_hot | -10.63 | +3.59 | 0.52 | +8.00 | +10.38 | 1.12 | 1.78 | 2.41 | 0.064 | 16.0 |
| ff_cold | -10.64 | +3.83 | 0.77 | +8.00 | +12.61 | 1.55 | 2.24 | 3.36 | 0.133 | 16.3 |
| ff_hot | -9.46 | +3.87 | 0.61 | +8.00 | +12.59 | 1.47 | 1.97 | 3.00 | 0.211 | 23.4 |
| tt_hot_lowres | -9.66 | +3.60 | 0.51 | +8.00 | +10.74 | 1.16 | 1.75 | 2.43 | 0.056 | 23.6 |
| Limit | | >= +3 | | | | <= 1.8 | | reported | >= 0 (project) | |

At ff_hot with vdd at 1.62 V the output at D is +3.67 dBm and the full-swing stress 1.17 V
(run R5, project row compression_hot_lowvdd_900). At the four 1.62 V corners the output at D
lies 0.53-0.67 dB above the limit (+3.59, +3.76, +3.82 and +3.81 dBm with the thin-oxide
cascode, run R3). The peak drain-source voltages are those of 1.9 GHz within 0.03 V.

### 6.5 Linearity (model)

The model bench runs the sweeps of section 4.5 at 0.9 GHz on the 900 MHz board, with the same
test signal, for code 16 alone. ACLR1 is taken at an average output 6 dB below that corner's
1 dB point at 0.9 GHz, EVM 3 dB below it, and agreement at D - 6 dB and at the sweep level
nearest the 1 dB point, both held out of the fit (run R5, model on extracted-array sweeps).
The envelope peak at the EVM point and the sweep's margin above it are checked as at 1.9 GHz,
so the full-swing drive of section 6.4 covers that peak.

| Corner | OP1dB code 16 (dBm) | ACLR1 code 16 (dBc) | EVM (%) | Agreement at D - 6 dB (dB) | Agreement near OP1dB (dB) | Envelope peak above D (dB) | Sweep margin (dB) | Output noise (dBm/Hz) |
|---|---|---|---|---|---|---|---|---|
| tt | +8.67 | -44.2 | 2.85 | 0.002 | 0.001 | 9.52 | 2.48 | -153.0 |
| ss_cold | +6.17 | -42.9 | 2.44 | 0.003 | 0.002 | 7.08 | 2.92 | -154.2 |
| ss_hot | +6.31 | -43.3 | 2.59 | 0.000 | 0.001 | 7.20 | 2.80 | -152.4 |
| ff_cold | +9.62 | -43.8 | 2.72 | 0.002 | 0.001 | 10.49 | 2.51 | -153.6 |
| ff_hot | +9.53 | -44.4 | 3.03 | 0.000 | 0.005 | 10.34 | 2.67 | -152.8 |
| tt_hot_lowres | +6.24 | -43.5 | 2.65 | 0.001 | 0.002 | 7.12 | 2.88 | -152.7 |
| Limit | | <= -33 | reported | <= 0.5 | <= 0.5 (project) | <= 12 (project) | >= 2 (project) | reported |

OP1dB at 0.9 GHz lies within 0.1 dB of its 1.9 GHz value at each corner (section 4.5). The
largest AM/AM fit residual is 0.008 dB and the largest settling drift within a window
0.003 dB. EVM has no row at 0.9 GHz and is reported; the undistorted signal's own floor of
5.43 % applies as at 1.9 GHz.

### 6.6 Application: dual-band radio

A dual-band NB-IoT radio uses one Erdix for each band, each on its own board and towards its
own PA. The die of the band in use has pd low; the other is held in power-down, where it draws
the off current of section 5.1. The connections are given below.

| Pin | 1.9 GHz die | 900 MHz die |
|---|---|---|
| rfin | the modulator's 1.9 GHz output, 50 ohm | the modulator's 900 MHz output, 50 ohm |
| rfout | 1.9 GHz board, to the 1.9 GHz PA | 900 MHz board, to the 900 MHz PA |
| pd | low while the 1.9 GHz band transmits | low while the 900 MHz band transmits |
| en0 .. en15 | the gain code of the 1.9 GHz band | the gain code of the 900 MHz band |

The two inputs must never be joined. In power-down an Erdix keeps its 47 ohm termination and
its input capacitance, so on a shared modulator output the idle die loads the active one. The
review of the 900 MHz plan measured the active die's gain and S11 on a shared input at 8.69 dB
and -7.58 dB (0.9 GHz die, ff_hot) and at 9.94 dB and -5.90 dB (1.9 GHz die, ff_cold), against
rows of at least 10 dB and at most -8 dB; with the idle die's termination removed, its input
capacitance alone still left S11 at -7.64 dB (ss_hot). These are the review's figures, not
rerun for this datasheet. Each die is therefore fed by its own 50 ohm modulator output, or sits
behind an RF switch whose off state isolates it from the shared line. Every figure of sections
4 to 6 is for one die alone, connected in this way.

A band change raises pd of the die in use and lowers pd of the other. The outgoing die's output
falls by at least 54.5 dB within 100-150 ns (section 5.2), and the incoming die needs 1 us from
pd falling before the first symbol (section 5.1). The gain code is static and is set before pd
falls.

A single die with two outputs (one termination and one CS array, steering the current into one
of two cascode banks) would save the second termination, array and bias pair and the
modulator's second output. It would redraw the signed-off array and need a biased gate for the
idle cascode bank, and it is not part of this design.

## 7. Layout

The array, with its select switches, the bias replica, the vbias capacitor and the vcas
decoupling, is drawn in Magic from the kit's device generators (`layout/erdix_array.tcl`). The
termination and both bias blocks are not drawn. Each half-segment holds its thin-oxide CS and
its thick-oxide cascode in separate diffusions, joined in metal, with the cascode under its own
vcas MIM; more MIMs at each end of every row complete the cascode gates' RF ground (16.3 pF,
5.2 ohm at 1.9 GHz). Every CS and cascode gate finger is contacted at both ends, and ibias
reaches the replica on its own wire, so that no DC flows along the rail that the segments'
switches tap. The drawn core is given below (run R5, `signoff/erdix_array.toml`).

| Parameter | Value |
|---|---|
| Size | 157.9 x 239.2 um (37,767 um2), the drawn array alone (24,451 um2 with the thin-oxide cascode) |
| DRC | 0 errors, KLayout deck of the kit and Magic's full rules |
| LVS | match, 234 devices and 119 nets |
| Centroid of every segment | at the array's centre (0.000 um) |
| Transconductance rfin to rfout, code 16 | 91.8 mS at tt, 87.3 mS at ss_cold, 86.9 mS at ff_hot (limit 85 mS) |
| rfout, rfin wiring capacitance | 465 fF, 471 fF |
| vcas path, estimated from the kit's sheet resistances | 5.2 ohm of MIM (16.3 pF) with well under 0.1 ohm of wiring in series (plan: 20 ohm) |
| Gate resistance of a half-segment, estimated | about 155 ohm (CS) and 110 ohm (thick cascode) |
| vss return of the CS sources on an RC extraction (`make rc`, tt) | 0.260 dB of gain (target 0.15 dB, open; run RC1) |

![Drawn core](erdix_array.png)

## 8. Estimated and not covered

The items below are estimates or lie outside what was simulated.

- Output noise and the noise in EVM come from `.noise` at the operating point (section 4.6).
- The model is memoryless. It holds no memory effect of the bias network or of the board, and
  it is fitted only at codes 16 and 8 at 1.9 GHz and at code 16 alone at 0.9 GHz.
- The termination, erdix_cgm and erdix_casbias are simulated as schematics. Their wiring is not
  extracted, and they are not drawn.
- The extraction is capacitance only, so wire and gate resistance are estimates from the kit's
  sheet resistances (section 8.3 of `doc/design.md`). An RC extraction, run outside the
  sign-off by `make rc` (run RC1), gives 0.76 dB less gain at tt than with every resistance
  shorted, of which 0.26 dB lies in the vss return of the CS sources and about 0.3 dB in the x
  nets, where Magic runs each cascode finger's current along its whole 24 um source stripe
  (section 8.6 of `doc/design.md`). The vss return was to be at most 0.15 dB and is listed as
  open in `signoff/pending`.
- Peak voltages are judged against the kit's model ranges (1.95 V for the thin CS devices, 5.5 V
  gate and 11 V drain for the thick cascodes, less 0.5 V), not against a lifetime model; the
  hot-carrier and oxide lifetime under the transmitter's duty cycle is not assessed.
- The mismatched load is judged at 3:1 at eight phases at the band's centre, with an ideal line;
  a PA input whose reflection is larger, or that varies within a symbol, is not simulated.
- The rated input is verified at code 16. At lower codes the off segments' gates, held at 0 V
  DC by their weak pull-downs, carry the drive through Cc; that case was not simulated at the
  rated input.
- The board network is lumped, with Q = 20 inductors and no package or bond wire.
- Mismatch is run on the step rows only (30 samples at each locked corner), at 1.9 GHz only.
- The off state, wake-up, supply power and start-up are simulated on the 1.9 GHz board only;
  the 900 MHz board differs in its choke, whose DC drop is the same 57 mV.
- The crossings of the ranges beyond the six corners (run X9) are run outside the sign-off and
  hold no model figure, no wake-gain figure, no mismatched-load figure and no compression
  figure at 0.9 GHz. Every row that they judge is met; at the crossings the gain falls to
  12.54 dB (ff_hot_1v62) and the wake time rises to 557 ns (ss_hot_lowres).
- The wake-up is simulated from a settled off state and after a 10 ns VDD ramp. A pd edge
  slower than 1 ns, and pd toggled faster than every 50 ns, are not simulated.
- There is no ESD protection and no pad ring.
- Two dies on one modulator output (section 6.6) were not simulated here; the figures given
  there are the review's.

The plots of this datasheet are made by `doc/plots.py` from run R5 (`make plots RUN=... NAME=R5`),
and each says so in its footer. The drawn core's picture is made by `layout/plot_core.py` from
the GDS of commit 4b707cc.
