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
segments through a replica mirror, and a replica stack sets the cascode gate voltage. Every
cascode gate stays biased at every code, so off segments see the same stress as on segments.

```
 vdd ───────┬──────────────────────────────────────────────────┐
            │                                                  │ choke Lch (board)
  erdix_cgm ┤ ibias ─► replica mirror ─ vbias ───────────┐     │
    ▲       │ icas ──► erdix_casbias ── vcas ───────┐    │     │
 pd ┴──────────────────────┘                        ▼    ▼     │
 rfin ──┬──────────────────────────────────►  erdix_array ─────┴── rfout ── board: Cp, DC block,
        │                                   16 x erdix_unit                 Lm, 50 ohm load
   erdix_term                               en0 .. en15 (drawn core)
```

The main figures at the typical corner are given below for each board (runs R2 and R3 of
section 4.1). Each is marked by its source: extracted (the array simulated from its Magic
extraction, capacitance only, with the termination and both bias blocks as schematics), or
model (the Python model of section 4.5, fitted to extracted-array sweeps at the same corner).
A dash marks a figure that does not depend on the board and was run on the 1.9 GHz board only.

| Parameter | 1.9 GHz board, tt | 900 MHz board, tt | Source |
|---|---|---|---|
| Power gain at the band's centre, code 16 | 14.0 dB | 14.2 dB | extracted |
| Gain steps | 16, monotonic, each within 0.08 dB of 20log10(N/(N-1)) for N = 4..16 | 16, monotonic, each within 0.07 dB | extracted |
| Output power at the compression drive (4 dBm - gain) | +3.8 dBm | +3.9 dBm | extracted |
| Cascode RMS drain-gate stress at full swing | 1.38 V | 1.39 V | extracted |
| Output 1 dB compression point, code 16 | +9.3 dBm | +9.4 dBm | model (from the sweep) |
| ACLR1, 12-tone NB-IoT uplink, 6 dB below the 1 dB point | -44.7 dBc | -45.1 dBc | model |
| EVM, 3 dB below the 1 dB point | 2.9 % (the test signal's own floor against ideal QPSK is 5.4 %) | 3.0 % | model |
| S11 over the input band, worst code | -11.0 dB (1.7-2.1 GHz) | -16.3 dB (0.8-1.0 GHz) | extracted |
| Supply power, no drive | 30.1 mW | - | extracted |
| Off current, pd high | 0.014 uA | - | extracted |
| Wake-up, pd low to the core current within 1 % | 311 ns | - | extracted |
| Drawn array area (without the bias blocks and termination) | 24,451 um2 (157.9 x 154.9 um) | - | layout |

## 2. Pins

The top subcircuit `erdix` (`spice/erdix.spice`) has the pins below.

| Pin | Type | Function |
|---|---|---|
| rfin | RF input | from a 50 ohm source, 1.7-2.1 GHz or 0.8-1.0 GHz as the board sets; DC at 0 V through the on-chip termination |
| rfout | RF output | shared cascode drain; DC through the board's choke, 24.6 mA at most |
| en0 .. en15 | digital inputs, static | segment enables, 1.8 V CMOS; code N is any N pins high |
| pd | digital input | power-down, 1.8 V CMOS, high = off; an open pin reads high (weak pull-up, 0.3-2 uA while driven low) |
| vdd | supply | 1.62-1.98 V |
| vss | ground | ground and RF ground |

Erdix contains no logic. Each enable pin drives one segment directly, through the segment's own
inverter and select switch, and pd drives one small inverter inside each bias block. Every segment is drawn as two halves placed point-symmetric about
the centre of the array, so every segment, and every set of N segments, has its centroid at the
centre, and every segment's gate bias comes from one rail that carries no DC. Any N pins high
therefore give the gain of code N, and no decoder is needed. Code 8 from four pin sets (en0..en7,
en8..en15, the even pins, en4..en11) gives gains within 0.045 dB of each other at every corner
(limit 0.1 dB, run R2). The pins are static: the gain is set while no signal is sent.

## 3. Ratings and operating conditions

### 3.1 Absolute maximum ratings

Erdix survives the conditions below without damage; it is specified only under the operating
conditions of section 3.2. Each rating gives its reason. The rated RF input is the drive of the
compression bench's full swing (section 4.4) and of the mismatched-load bench (section 4.7), so
the stress rows hold at every drive that the datasheet allows.

RATINGSTABLE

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
centre frequency with the extracted array's drain capacitance counted
(`benches/fixture/pa_load.spice` and `benches/fixture/pa_load_900.spice`).

| Part | 1.9 GHz board | 900 MHz board | Connection |
|---|---|---|---|
| Lch | 6 nH, 3.58 ohm series | 12.66 nH, 3.58 ohm series | vdd to rfout (choke) |
| Cp | 1.5 pF | 3.64 pF | rfout to ground |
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
them the array `erdix_array` is simulated from its Magic extraction (capacitance only) and
erdix_term, erdix_cgm and erdix_casbias from their SPICE netlists, with the board of section 3.
signoff labels these rows "on the schematic" because three of the four blocks are schematic.

| Run | Command | Date |
|---|---|---|
| R2 | `signoff run signoff/erdix.toml --only spec`, at commit 1d093dc | 2026-12-21 |
| S5 | `signoff run signoff/erdix_array.toml`, at commit 1d093dc | 2026-12-21 |
| X6 | `make crossings`, 18 crossings of the ranges, outside the sign-off (`doc/crossings.md`), at commit 1d093dc | 2026-12-21 |
| R3 | `signoff run signoff/erdix.toml --only spec`, at commit b11a34c, with the 900 MHz benches | 2026-12-21 |
| X8 | `make crossings` with the 900 MHz steps and sparam benches, at commit b11a34c | 2026-12-21 |

Run R3 adds the benches of the 900 MHz band (section 6) and runs the 1.9 GHz decks as band
wrappers over shared analyses. It repeats every row of this section and of section 5, and each
of their worst figures that `README.md` gives for run R2 is the same in R3, with its corner.
The tables of sections 4 and 5 are run R2's; those of section 6 are run R3's.

### 4.2 Gain and steps

Gain is |S21|^2 at 1.9 GHz between the 50 ohm source and load. The table gives it for codes
16, 8, 4 and 1 at each corner, with the smallest step, the largest step error
|G(N) - G(N-1) - 20log10(N/(N-1))| over N = 4..16 and the spread of code 8 over four pin sets
(run R2, extracted).

| Corner | Code 16 (dB) | Code 8 (dB) | Code 4 (dB) | Code 1 (dB) | Smallest step (dB) | Largest step error (dB) | Code 8 pin spread (dB) |
|---|---|---|---|---|---|---|---|
| tt | 13.96 | 8.50 | 2.75 | -9.10 | 0.493 | 0.073 | 0.039 |
| ss_cold | 14.24 | 8.63 | 2.80 | -9.10 | 0.510 | 0.053 | 0.035 |
| ss_hot | 14.38 | 8.76 | 2.93 | -8.97 | 0.511 | 0.053 | 0.033 |
| ff_cold | 14.28 | 9.02 | 3.40 | -8.35 | 0.470 | 0.105 | 0.043 |
| ff_hot | 12.62 | 7.50 | 1.94 | -9.76 | 0.452 | 0.120 | 0.036 |
| tt_hot_lowres | 13.39 | 8.06 | 2.38 | -9.43 | 0.476 | 0.090 | 0.045 |
| Limit | >= 10 | | | | >= 0 | <= 0.5 | <= 0.1 (project) |

Over 30 fixed-seed mismatch samples at each of the five locked corners (150 in all, run R2),
the smallest step is 0.446 dB and the largest step error 0.135 dB, untrimmed. Code 1 lies 0.7
to 1.7 dB above 20log10(1/16) from code 16. The step rows start at N = 4 and do not cover
codes 1 to 3. In the pin-set spread, en0..en7 give the most gain and en8..en15 the least at
every corner. The schematic gives the four sets the same gain, so the spread comes from the
drawn wiring: units 0 to 7 have their halves in the outer rows and units 8 to 15 in the inner
rows.

![Gain per code](gain_codes.png)

### 4.3 Input match and stability

The table gives the worst S11 over 1.7-2.1 GHz and the worst Rollett K and |delta| over
0.1-6 GHz, each over all 16 codes (run R2, extracted).

| Corner | S11 (dB) | K | \|delta\| |
|---|---|---|---|
| tt | -10.99 | 3.99 | 0.550 |
| ss_cold | -10.95 | 3.48 | 0.570 |
| ss_hot | -10.61 | 3.19 | 0.588 |
| ff_cold | -10.62 | 5.35 | 0.521 |
| ff_hot | -11.13 | 5.79 | 0.534 |
| tt_hot_lowres | -11.04 | 4.61 | 0.534 |
| Limit | <= -8 | > 1 | < 1 |

S11 is about 0.5 dB worse than on the core before the vcas decoupling was drawn in it (-11.58 dB
at tt, run M3 of 2026-12-20), because the wider vcas lines run closer to the rfin lines and the
larger coupling capacitors add input capacitance (369 fF of wiring on rfin against 317 fF).

![S11 and K at tt](sparam.png)

### 4.4 Compression, stress and supply

The compression row drives a 1.9 GHz tone at an available power D of 4 dBm minus that corner's
small-signal gain, at code 16. The same bench then drives D + 14 dB, a full swing at least 2 dB
above the highest envelope peak that the model's EVM point reaches (at most D + 11.2 dB,
section 4.5). The table gives the output power at both drives, the cascode's RMS drain-gate
stress sqrt(v^2/2 + (vdd - vcas)^2) (or the waveform RMS, if larger), its peak drain-source
voltage, and the DC core current into rfout (run R2, extracted). The stress row's figure is the
larger of the two drives, which is always the full swing.

| Corner | D (dBm) | Output at D (dBm) | Stress at D (V) | Full swing (dBm) | Output at full swing (dBm) | Stress at full swing (V) | Peak Vds at D (V) | Peak Vds at full swing (V) | Core current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -9.96 | +3.85 | 0.73 | +4.04 | +11.62 | 1.38 | 1.97 | 2.84 | 16.3 |
| ss_cold | -10.24 | +3.62 | 0.64 | +3.76 | +10.36 | 1.17 | 1.89 | 2.56 | 11.5 |
| ss_hot | -10.38 | +3.76 | 0.57 | +3.62 | +10.52 | 1.16 | 1.74 | 2.40 | 16.3 |
| ff_cold | -10.28 | +3.83 | 0.93 | +3.72 | +12.55 | 1.62 | 2.20 | 3.28 | 17.1 |
| ff_hot | -8.62 | +3.88 | 0.78 | +5.38 | +12.43 | 1.52 | 1.98 | 3.01 | 24.6 |
| tt_hot_lowres | -9.39 | +3.81 | 0.57 | +4.61 | +10.90 | 1.20 | 1.69 | 2.45 | 24.3 |
| Limit | | >= +3 | | | | <= 1.8 | | reported | |

At full swing the cascode's drain rises 2.4 to 3.3 V above its source at the peaks of each RF
cycle, and 1.7 to 2.2 V even at the compression drive. The cascode is an nfet_01v8, a 1.8 V
device, so these peaks lie well above its rating. The specification binds the RMS drain-gate
stress, which stays within 1.8 V at every corner (1.62 V at ff_cold), and only reports the
peak. The hot-carrier and oxide lifetime under these peaks has not been assessed. It must be,
against the duty cycle of the transmitter, before the design is released, or the cascode must
move to a thick-oxide device.

At ff_hot with vdd at 1.62 V the output at D is +3.81 dBm (run R2). Supply power with all
segments on and no drive is 30.1 mW at tt (limit 42 mW). After a VDD ramp of 10 ns or 10 us,
and after the beta multiplier is held at zero current and released, the bias starts at every
corner (lowest core current 11.5 mA at ss_cold, limit 9.5 mA), and it settles from a current
kick in 122-163 ns (limit 300 ns, run R2).

### 4.5 Linearity (model)

The model (`model/`) is a memoryless AM/AM and AM/PM model with additive output noise, fitted
at each corner to transistor sweeps of codes 16 and 8 made in the same run (section 9 of
`doc/design.md`). The test signal is the NB-IoT 12-tone uplink: 12 subcarriers at 15 kHz,
QPSK, DFT-spread, pulse-shaped so that its own ACLR1 is -106.5 dBc. Its PAPR at the 0.01 %
point is 6.58 dB. ACLR1 is the power in the 180 kHz channel 200 kHz from the carrier over that
in the 180 kHz main channel, the worse side. Each operating point is set by the average
output relative to that corner's own output 1 dB compression point, which is taken against
the small-signal gain from `.ac`. The table gives the figures of run R2 (model, on
extracted-array sweeps).

| Corner | OP1dB code 16 (dBm) | OP1dB code 8 (dBm) | ACLR1 code 16 (dBc) | ACLR1 code 8 (dBc) | EVM (%) | Agreement at D - 6 dB (dB) | Agreement near OP1dB (dB) |
|---|---|---|---|---|---|---|---|
| tt | +9.32 | +5.90 | -44.7 | -43.0 | 2.93 | 0.004 | 0.024 |
| ss_cold | +7.27 | +2.78 | -43.0 | -42.7 | 2.46 | 0.004 | 0.003 |
| ss_hot | +7.78 | +4.53 | -44.6 | -42.8 | 2.93 | 0.002 | 0.014 |
| ff_cold | +10.25 | +6.94 | -43.2 | -42.6 | 2.60 | 0.001 | 0.017 |
| ff_hot | +10.05 | +7.76 | -45.4 | -43.7 | 3.02 | 0.002 | 0.018 |
| tt_hot_lowres | +7.80 | +5.95 | -45.5 | -43.9 | 3.02 | 0.002 | 0.009 |
| Limit | | | <= -33 | <= -33 (stretch) | <= 3.4 (stretch) | <= 0.5 | <= 0.5 (project) |

ACLR1 is taken at an average output 6 dB below the 1 dB point, and EVM at 3 dB below it with
the output noise added. EVM is measured against the undistorted, shaped test signal through
the same demodulation. The shaping filter that keeps the signal's own ACLR1 below -50 dBc spans
about four symbols, far longer than the cyclic prefix, so the undistorted signal is itself
5.43 % from the ideal QPSK points at every corner. A receiver that compares with the ideal
points sees that floor beside the EVM above. Agreement is the difference between the model and
a transistor run at two points left out of the fit: an available input 6 dB below the
compression drive, where the stage is still nearly linear, and the sweep level of code 16
nearest its 1 dB point. The largest fit residual is 0.028 dB in AM/AM. At tt, code 16 reaches
the 1 dB point with about 1 degree of AM/PM.

At code 8 the off segments' gates are held by a weak pull-down while their coupling capacitors
carry the drive. At the envelope's peak of the code-8 ACLR1 point, an off gate reaches 0.18-0.31 V
over the corners (0.24 V at tt, run R2), well below the threshold voltage.

![AM/AM and AM/PM at tt](am_am_pm.png)

![Output spectrum at tt, code 16](spectrum.png)

### 4.6 Output noise (estimate)

The output noise density at 1.9 GHz and code 16 is given below, into the 50 ohm load with a
50 ohm source (run R2). It comes from `.noise` at the operating point without drive, because
ngspice has no periodic noise analysis. It is therefore an estimate that leaves out noise
folded by the large signal. The termination's resistor carries 23-29 % of it and the source
resistor about as much.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | tt_hot_lowres |
|---|---|---|---|---|---|---|
| Output noise (dBm/Hz) | -153.8 | -154.8 | -152.7 | -154.2 | -153.7 | -153.1 |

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
after release and after a 10 ns VDD ramp with pd low (run R2, powerdown bench, extracted).

| Corner | Off current (uA) | Wake time (ns) | Core current after wake-up (mA) | Overshoot after release (x) | Overshoot after a 10 ns ramp (x) | Turn-off to 1 % (ns) |
|---|---|---|---|---|---|---|
| tt | 0.014 | 311 | 16.3 | 1.000 | 1.000 | 6 |
| ss_cold | 0.008 | 352 | 11.5 | 1.000 | 1.000 | 7 |
| ss_hot | 0.068 | 423 | 16.3 | 1.000 | 1.000 | 11 |
| ff_cold | 0.007 | 224 | 17.0 | 1.000 | 1.000 | 4 |
| ff_hot | 1.91 | 307 | 24.4 | 1.000 | 1.000 | 7 |
| tt_hot_lowres | 0.25 | 374 | 24.2 | 1.000 | 1.000 | 10 |
| Limit | <= 1 at tt, <= 10 | <= 1000 | >= 9.5 | <= 1.2 (project) | <= 1.2 (project) | reported |

The off current is leakage and rises steeply with temperature; the review of the power-down
plan found most of it in the bias mirror's LVT PMOS devices (not split by device here). The wake time is set by the start-up of the bias loop and by vcas,
which the casbias stack first pulls down from vdd and then brings back to its level; a vcas
interlock in the bias block holds the segments off until vcas is within about 0.1 V of its
level, so the core current rises to its final value from below.

### 5.2 Gain during wake-up

A -30 dBm tone at 1.9 GHz runs through the wake-up, and its gain is read over a sliding window
of one period and compared with the final gain from `.ac` (run R2, wake_gain bench, extracted).
The table gives the gain's distance from final at the wake time, its largest value after
release above final, and, at the compression drive D, the drop of the output 100-150 ns after
pd rises.

| Corner | Wake time in this bench (ns) | Gain from final at the wake time (dB) | Largest gain above final (dB) | Final gain (dB) | Output drop when pd rises under drive (dB) |
|---|---|---|---|---|---|
| tt | 309 | 0.026 | 0.020 | 13.96 | 48.7 |
| ss_cold | 350 | 0.029 | 0.021 | 14.24 | 49.1 |
| ss_hot | 422 | 0.024 | 0.020 | 14.38 | 48.5 |
| ff_cold | 222 | 0.010 | 0.028 | 14.28 | 49.3 |
| ff_hot | 304 | 0.013 | 0.017 | 12.62 | 46.9 |
| tt_hot_lowres | 373 | 0.004 | 0.015 | 13.39 | 48.1 |
| Limit | | <= 0.2 (project) | <= 0.5 (project) | | >= 20 (project) |

No burst reaches the PA: the gain never stands more than 0.03 dB above its final value. The
largest gain above final includes the bench's grid error, about 0.02 dB (a T/16 grid).

![Wake-up at tt and ss_cold](wake_up.png)

### 5.3 Power-down: match, isolation and stress

In power-down the modulator still sees the termination, and the PA sees an isolated input. The
table gives S11 over 1.7-2.1 GHz and S21 at 1.9 GHz with pd high at code 16 (run R2, sparam
bench), and the largest drain-gate voltages of the cascodes (rfout - vcas) and of the CS
devices (x - g, eight halves of units 0, 7, 8 and 15) in power-down (run R2, powerdown bench).

| Corner | S11 off (dB) | S21 off (dB) | Cascode drain-gate off (V) | CS drain-gate off (V) |
|---|---|---|---|---|
| tt | -14.5 | -34.5 | -0.11 | 1.39 |
| ss_cold | -14.3 | -34.6 | -0.10 | 1.09 |
| ss_hot | -13.4 | -33.9 | -0.10 | 1.29 |
| ff_cold | -13.2 | -35.1 | -0.12 | 1.53 |
| ff_hot | -14.3 | -34.4 | -0.12 | 1.68 |
| tt_hot_lowres | -14.3 | -34.7 | -0.10 | 1.32 |
| Limit | <= -8 (project) | <= -20 (project) | <= 1.8 (project) | <= 1.8 (project) |

The cascode's drain-gate voltage is about 0 V, read -0.1 V in the bench while the board's DC
block settles after the core current stops. The CS drain sits at vcas less a cascode threshold
while its gate is at 0 V. The replica's cascode in the drawn core has vcas (vdd) on its gate
and vbias (vss) on its drain, the stress of any inverter's NMOS with its input high and its
output low (1.62-1.98 V, reported).

### 5.4 Mode changes

The powerdown bench also runs the mode changes below at every corner (run R2).

| Case | Figure | Worst (corner) | Limit (project) |
|---|---|---|---|
| 50 ns pd pulse | core current after it against before | 0.018 % (ff_hot) | <= 1 % |
| 10 ns VDD ramp with pd high | off current after the ramp | 0.018 uA at tt, 1.91 uA (ff_hot) | <= 1 uA at tt, <= 10 uA |
| 10 ns VDD ramp with pd high | largest core current during it | 0.48 uA (tt_hot_lowres) | reported |
| 10 ns VDD ramp with pd open | off current after the ramp | 0.018 uA at tt, 1.91 uA (ff_hot) | <= 10 uA |
| enables low and high again with pd high | shift of the core current | 0.024 uA (ss_cold) | <= 0.1 uA |
| enables low and high again with pd high | off current | 0.013 uA at tt, 1.90 uA (ff_hot) | <= 1 uA at tt, <= 10 uA |
| release after a VDD ramp in power-down and enables changed | wake time, overshoot | within the rows of section 5.1 | |

## 6. 900 MHz band

### 6.1 Board and runs

The same die covers 0.8-1.0 GHz on the 900 MHz board of section 3 (choke 12.66 nH, shunt
3.64 pF, series 9.50 nH, each inductor Q = 20 at 0.9 GHz). The board presents Rd = 100 ohm at
rfout at 0.9 GHz with the extracted array's 0.50 pF of drain capacitance counted. The
specification's ten rows of the band (gain, monotonic steps, step error, S11, K, |delta|,
compression, stress, ACLR1 and model agreement) and the project's rows beside them are run at
0.9 GHz at every corner, on the extracted array, by the benches steps_900, sparam_900,
compression_900 and model_900, which run the 1.9 GHz benches' analysis on this board (run R3). The mismatch samples of the step rows
stay at 1.9 GHz: mismatch belongs to the units and their bias, not to the band (section 4.2).
The off state, the wake-up and the supply power do not depend on the board and are given in
sections 4.4 and 5.

### 6.2 Gain and steps

Gain is |S21|^2 at 0.9 GHz between the 50 ohm source and load. The table gives it for codes 16,
8, 4 and 1 at each corner, with the smallest step, the largest step error over N = 4..16 and
the spread of code 8 over the four pin sets of section 2 (run R3, extracted).

| Corner | Code 16 (dB) | Code 8 (dB) | Code 4 (dB) | Code 1 (dB) | Smallest step (dB) | Largest step error (dB) | Code 8 pin spread (dB) |
|---|---|---|---|---|---|---|---|
| tt | 14.15 | 8.64 | 2.87 | -9.02 | 0.499 | 0.067 | 0.027 |
| ss_cold | 14.42 | 8.78 | 2.93 | -9.01 | 0.515 | 0.049 | 0.029 |
| ss_hot | 14.61 | 8.94 | 3.09 | -8.86 | 0.517 | 0.046 | 0.029 |
| ff_cold | 14.41 | 9.16 | 3.54 | -8.22 | 0.469 | 0.104 | 0.035 |
| ff_hot | 12.81 | 7.67 | 2.11 | -9.62 | 0.455 | 0.117 | 0.030 |
| tt_hot_lowres | 13.54 | 8.16 | 2.46 | -9.38 | 0.482 | 0.085 | 0.028 |
| Limit | >= 10 | | | | >= 0 | <= 0.5 | <= 0.1 (project) |

Every step over N = 4..16 lies within 0.12 dB of 20log10(N/(N-1)) at every corner. The gain at
each corner is 0.13-0.23 dB above the 1.9 GHz gain of section 4.2, and code 1 lies 0.6 to
1.7 dB above 20log10(1/16) from code 16, as at 1.9 GHz.

### 6.3 Input match, stability and power-down

The table gives the worst S11 over 0.8-1.0 GHz and the worst Rollett K and |delta| over
0.1-6 GHz, each over all 16 codes, and S11 over 0.8-1.0 GHz and S21 at 0.9 GHz with pd high at
code 16 (run R3, extracted).

| Corner | S11 (dB) | K | \|delta\| | S11 in power-down (dB) | S21 in power-down (dB) |
|---|---|---|---|---|---|
| tt | -16.28 | 7.35 | 0.561 | -19.7 | -40.7 |
| ss_cold | -16.38 | 6.17 | 0.581 | -20.4 | -40.8 |
| ss_hot | -15.63 | 5.65 | 0.600 | -18.6 | -40.0 |
| ff_cold | -14.24 | 10.77 | 0.530 | -15.6 | -41.3 |
| ff_hot | -16.09 | 11.47 | 0.545 | -18.5 | -40.6 |
| tt_hot_lowres | -15.88 | 8.47 | 0.545 | -18.6 | -40.9 |
| Limit | <= -8 | > 1 | < 1 | <= -8 (project) | <= -20 (project) |

S11 is worst at the band's upper edge, 1.0 GHz, at every corner. K is lowest at code 16, at
0.98-1.16 GHz near the gain peak, and stays above 5.6; |delta| is largest at 6 GHz. The
power-down match and isolation are better than at 1.9 GHz (section 5.3), since the input and
output capacitances shunt less at 0.9 GHz.

![Gain per code, S11 and K on the 900 MHz board](band_900.png)

### 6.4 Compression and stress

The compression row drives a 0.9 GHz tone at D = 4 dBm less that corner's small-signal gain at
0.9 GHz, at code 16, and the same bench then drives D + 14 dB, the full swing, as in section
4.4. The table gives the output power at both drives, the cascode's RMS drain-gate stress,
its peak drain-source voltage and the core current (run R3, extracted). The stress row's
figure is the larger of the two drives, which is always the full swing.

| Corner | D (dBm) | Output at D (dBm) | Stress at D (V) | Full swing (dBm) | Output at full swing (dBm) | Stress at full swing (V) | Peak Vds at D (V) | Peak Vds at full swing (V) | Core current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -10.15 | +3.86 | 0.73 | +3.85 | +11.68 | 1.39 | 1.97 | 2.86 | 16.3 |
| ss_cold | -10.42 | +3.59 | 0.64 | +3.58 | +10.21 | 1.16 | 1.89 | 2.53 | 11.5 |
| ss_hot | -10.61 | +3.76 | 0.57 | +3.39 | +10.50 | 1.15 | 1.74 | 2.39 | 16.3 |
| ff_cold | -10.41 | +3.82 | 0.93 | +3.59 | +12.55 | 1.62 | 2.20 | 3.28 | 17.1 |
| ff_hot | -8.81 | +3.88 | 0.78 | +5.19 | +12.42 | 1.52 | 1.98 | 3.01 | 24.6 |
| tt_hot_lowres | -9.54 | +3.82 | 0.57 | +4.46 | +10.90 | 1.20 | 1.69 | 2.45 | 24.3 |
| Limit | | >= +3 | | | | <= 1.8 | | reported | |

At ff_hot with vdd at 1.62 V the output at D is +3.81 dBm and the full-swing stress 1.22 V
(run R3, project row compression_hot_lowvdd_900). The peak drain-source voltages are those of
1.9 GHz within 0.03 V, so the note of section 4.4 on the cascode's rating holds in this band
too.

### 6.5 Linearity (model)

The model bench runs the sweeps of section 4.5 at 0.9 GHz on the 900 MHz board, with the same
test signal, for code 16 alone. ACLR1 is taken at an average output 6 dB below that corner's
1 dB point at 0.9 GHz, EVM 3 dB below it, and agreement at D - 6 dB and at the sweep level
nearest the 1 dB point, both held out of the fit (run R3, model on extracted-array sweeps).
The envelope peak at the EVM point and the sweep's margin above it are checked as at 1.9 GHz,
so the full-swing drive of section 6.4 covers that peak.

| Corner | OP1dB code 16 (dBm) | ACLR1 code 16 (dBc) | EVM (%) | Agreement at D - 6 dB (dB) | Agreement near OP1dB (dB) | Envelope peak above D (dB) | Sweep margin (dB) | Output noise (dBm/Hz) |
|---|---|---|---|---|---|---|---|---|
| tt | +9.36 | -45.1 | 3.00 | 0.005 | 0.032 | 10.18 | 2.82 | -153.3 |
| ss_cold | +7.05 | -42.8 | 2.43 | 0.007 | 0.003 | 7.98 | 4.02 | -154.4 |
| ss_hot | +7.73 | -44.8 | 2.90 | 0.002 | 0.016 | 8.56 | 3.44 | -152.4 |
| ff_cold | +10.23 | -43.3 | 2.62 | 0.001 | 0.013 | 11.15 | 2.85 | -153.5 |
| ff_hot | +10.00 | -45.5 | 3.05 | 0.003 | 0.020 | 10.80 | 3.20 | -153.1 |
| tt_hot_lowres | +7.74 | -45.9 | 3.00 | 0.002 | 0.008 | 8.51 | 3.49 | -152.7 |
| Limit | | <= -33 | reported | <= 0.5 | <= 0.5 (project) | <= 12 (project) | >= 2 (project) | reported |

OP1dB at 0.9 GHz lies within 0.22 dB of its 1.9 GHz value at each corner (section 4.5). The
largest AM/AM fit residual is 0.032 dB and the largest settling drift within a window
0.015 dB. EVM has no row at 0.9 GHz and is reported; the undistorted signal's own floor of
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
falls by at least 46.9 dB within 100-150 ns (section 5.2), and the incoming die needs 1 us from
pd falling before the first symbol (section 5.1). The gain code is static and is set before pd
falls.

A single die with two outputs (one termination and one CS array, steering the current into one
of two cascode banks) would save the second termination, array and bias pair and the
modulator's second output. It would redraw the signed-off array and need a biased gate for the
idle cascode bank, and it is not part of this design.

## 7. Layout

The array, with its select switches, the bias replica, the vbias capacitor and the vcas
decoupling, is drawn in Magic from the kit's device generators (`layout/erdix_array.tcl`). The
termination and both bias blocks are not drawn. One MIM at each end of every row holds the
cascode gates at RF ground (5.7 pF, 14.6 ohm at 1.9 GHz), every CS and cascode gate finger is
contacted at both ends, and ibias reaches the replica on its own wire, so that no DC flows along
the rail that the segments' switches tap. The drawn core is given below (runs S4 and S5).

| Parameter | Value |
|---|---|
| Size | 157.9 x 154.9 um (24,451 um2), the drawn array alone |
| DRC | 0 errors, KLayout deck of the kit and Magic's full rules |
| LVS | match, 219 devices and 22 ports |
| Centroid of every segment | at the array's centre (0.000 um) |
| Transconductance rfin to rfout, code 16 | 90.8 mS at tt, 86.8 mS at ss_cold, 87.2 mS at ff_hot (limit 85 mS, run S5) |
| rfout, rfin wiring capacitance | 286 fF, 369 fF |
| vcas path, estimated from the kit's sheet resistances | 14.6 ohm of MIM with about 0.15 ohm of wiring in series (plan: 20 ohm) |
| Gate resistance of a half-segment, estimated | about 155 ohm (CS) and 180 ohm (cascode) |

![Drawn core](erdix_array.png)

## 8. Estimated and not covered

The items below are estimates or lie outside what was simulated.

- Output noise and the noise in EVM come from `.noise` at the operating point (section 4.6).
- The model is memoryless. It holds no memory effect of the bias network or of the board, and
  it is fitted only at codes 16 and 8 at 1.9 GHz and at code 16 alone at 0.9 GHz.
- The termination, erdix_cgm and erdix_casbias are simulated as schematics. Their wiring is not
  extracted, and they are not drawn.
- The extraction is capacitance only, so wire and gate resistance are estimates from the kit's
  sheet resistances (section 8.3 of `doc/design.md`). A single RC extraction, run outside the
  sign-off, gave 0.6 dB less gain at tt than the capacitance-only one, most of it (0.44 dB) in
  the vss return of the CS sources, and a core current 4 % lower (section 8.5 of
  `doc/design.md`).
- The cascode's peak drain-source voltage at full swing (up to 3.3 V) is reported, not judged,
  and its lifetime effect is not assessed (section 4.4).
- The board network is lumped, with Q = 20 inductors and no package or bond wire.
- Mismatch is run on the step rows only (30 samples at each locked corner), at 1.9 GHz only.
- The off state, wake-up, supply power and start-up are simulated on the 1.9 GHz board only;
  the 900 MHz board differs in its choke, whose DC drop is the same 57 mV.
- The crossings of the ranges beyond the six corners (run X8) are run outside the sign-off and
  hold no model figure, no wake-gain figure and no compression figure at 0.9 GHz.
- The wake-up is simulated from a settled off state and after a 10 ns VDD ramp. A pd edge
  slower than 1 ns, and pd toggled faster than every 50 ns, are not simulated.
- There is no ESD protection and no pad ring.
- Two dies on one modulator output (section 6.6) were not simulated here; the figures given
  there are the review's.

The plots of this datasheet are made by `doc/plots.py` from run R2 (`make plots RUN=... NAME=R2`),
the 900 MHz plot of section 6.3 from run R3, and each says so in its footer. The drawn core's
picture is made by `layout/plot_core.py`.
