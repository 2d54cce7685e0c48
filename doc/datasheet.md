# Erdix datasheet

Programmable-gain PA driver, 1.9 GHz, SKY130

## 1. Description

Erdix drives the external power amplifier of an NB-IoT transmitter from the on-chip modulator.
It is one single-ended cascode stage split into 16 equal segments that share one drain, and
16 static thermometer enable pins set the gain in 16 steps. Its input is terminated on chip in
about 47 ohm. Its output is the open cascode drain, fed and matched to 50 ohm on the board by
a choke, a shunt capacitor and a series inductor. A constant-gm beta multiplier biases the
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

The main figures at the typical corner are given below. Each is marked by its source:
extracted (the array simulated from its Magic extraction, capacitance only, with the
termination and both bias blocks as schematics), or model (the Python model of section 4.5,
fitted to extracted-array sweeps at the same corner).

| Parameter | Value at tt | Source |
|---|---|---|
| Power gain at 1.9 GHz, code 16 | 14.0 dB | extracted |
| Gain steps | 16, monotonic, each within 0.08 dB of 20log10(N/(N-1)) for N = 4..16 | extracted |
| Output power at the compression drive (4 dBm - gain) | +3.8 dBm | extracted |
| Cascode RMS drain-gate stress at full swing | 1.38 V | extracted |
| Output 1 dB compression point, code 16 | +9.3 dBm | model (from the sweep) |
| ACLR1, 12-tone NB-IoT uplink, 6 dB below the 1 dB point | -44.7 dBc | model |
| EVM, 3 dB below the 1 dB point | 2.9 % (the test signal's own floor against ideal QPSK is 5.4 %) | model |
| S11, 1.7-2.1 GHz, worst code | -11.0 dB | extracted |
| Supply power, no drive | 30.1 mW | extracted |
| Off current, pd high | 0.014 uA | extracted |
| Wake-up, pd low to the core current within 1 % | 311 ns | extracted |
| Drawn array area (without the bias blocks and termination) | 24,451 um2 (157.9 x 154.9 um) | layout |

## 2. Pins

The top subcircuit `erdix` (`spice/erdix.spice`) has the pins below.

| Pin | Type | Function |
|---|---|---|
| rfin | RF input | from a 50 ohm source, 1.7-2.1 GHz; DC at 0 V through the on-chip termination |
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

## 3. Operating conditions

The driver is specified over the ranges below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 110 | C |
| Frequency | 1.7 | 1.9 | 2.1 | GHz |
| Source and load impedance | | 50 | | ohm |

The output network below sits on the board and is part of every figure. Each inductor is
modelled with a Q of 20 at 1.9 GHz (`benches/fixture/pa_load.spice`).

| Part | Value | Connection |
|---|---|---|
| Lch | 6 nH, 3.58 ohm series | vdd to rfout (choke) |
| Cp | 1.5 pF | rfout to ground |
| Cblk | 1 uF | rfout to Lm (DC block) |
| Lm | 4.5 nH, 2.69 ohm series | Cblk to the 50 ohm load |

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

## 4. Electrical characteristics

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
so an unconnected Erdix stays off. rfin keeps its 47 ohm termination in both states.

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

## 6. Layout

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

## 7. Estimated and not covered

The items below are estimates or lie outside what was simulated.

- Output noise and the noise in EVM come from `.noise` at the operating point (section 4.6).
- The model is memoryless. It holds no memory effect of the bias network or of the board, and
  it is fitted only at codes 16 and 8.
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
- Mismatch is run on the step rows only (30 samples at each locked corner).
- The crossings of the ranges beyond the six corners (run X6) are run outside the sign-off and
  hold no model figure or wake-gain figure.
- The wake-up is simulated from a settled off state and after a 10 ns VDD ramp. A pd edge
  slower than 1 ns, and pd toggled faster than every 50 ns, are not simulated.
- There is no ESD protection and no pad ring. A second band near 900 MHz is later work.

The plots of this datasheet are made by `doc/plots.py` from run R2 (`make plots RUN=... NAME=R2`),
and each says so in its footer. The drawn core's picture is made by `layout/plot_core.py`.
