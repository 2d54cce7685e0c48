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
            │ icas ──► erdix_casbias ── vcas ───────┐    │     │
                                                    ▼    ▼     │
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
| Power gain at 1.9 GHz, code 16 | 13.8 dB | extracted |
| Gain steps | 16, monotonic, each within 0.08 dB of 20log10(N/(N-1)) for N = 4..16 | extracted |
| Output power at the compression drive (4 dBm - gain) | +3.8 dBm | extracted |
| Output 1 dB compression point, code 16 | +9.1 dBm | model (from the sweep) |
| ACLR1, 12-tone NB-IoT uplink, 6 dB below the 1 dB point | -44.2 dBc | model |
| EVM, 3 dB below the 1 dB point | 2.8 % | model |
| S11, 1.7-2.1 GHz, worst code | -11.6 dB | extracted |
| Supply power, no drive | 29.9 mW | extracted |
| Core area | 23,714 um2 (153.1 x 154.9 um) | layout |

## 2. Pins

The top subcircuit `erdix` (`spice/erdix.spice`) has the pins below.

| Pin | Type | Function |
|---|---|---|
| rfin | RF input | from a 50 ohm source, 1.7-2.1 GHz; DC at 0 V through the on-chip termination |
| rfout | RF output | shared cascode drain; DC through the board's choke, 24.6 mA at most |
| en0 .. en15 | digital inputs, static | segment enables, 1.8 V CMOS; code N is any N pins high |
| vdd | supply | 1.62-1.98 V |
| vss | ground | ground and RF ground |

Erdix contains no logic. Each enable pin drives one segment directly, through the segment's own
inverter and select switch. Every segment is drawn as two halves placed point-symmetric about
the centre of the array, so every segment, and every set of N segments, has its centroid at the
centre. Any N pins high therefore give the gain of code N, and no decoder is needed. The pins
are static: the gain is set while no signal is sent.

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
| M3 | `signoff run signoff/erdix.toml --only spec`, at commit ae68eb4 | 2026-12-20 |
| S3 | `make test` (both configurations, whole), for the array's own configuration | 2026-12-20 |
| X2 | `make crossings`, 18 crossings of the ranges, outside the sign-off (`doc/crossings.md`) | 2026-12-20 |

### 4.2 Gain and steps

Gain is |S21|^2 at 1.9 GHz between the 50 ohm source and load. The table gives it for codes
16, 8, 4 and 1 at each corner, with the smallest step and the largest step error
|G(N) - G(N-1) - 20log10(N/(N-1))| over N = 4..16 (run M3, extracted).

| Corner | Code 16 (dB) | Code 8 (dB) | Code 4 (dB) | Code 1 (dB) | Smallest step (dB) | Largest step error (dB) |
|---|---|---|---|---|---|---|
| tt | 13.82 | 8.42 | 2.69 | -9.13 | 0.486 | 0.079 |
| ss_cold | 14.20 | 8.64 | 2.83 | -9.06 | 0.506 | 0.058 |
| ss_hot | 14.33 | 8.76 | 2.95 | -8.94 | 0.507 | 0.057 |
| ff_cold | 13.99 | 8.82 | 3.25 | -8.47 | 0.460 | 0.117 |
| ff_hot | 12.37 | 7.32 | 1.80 | -9.87 | 0.444 | 0.130 |
| tt_hot_lowres | 13.21 | 7.95 | 2.30 | -9.48 | 0.468 | 0.098 |
| Limit | >= 10 | | | | >= 0 | <= 0.5 |

Over 30 fixed-seed mismatch samples at each of the five locked corners (150 in all, run M3),
the smallest step is 0.439 dB and the largest step error 0.161 dB, untrimmed. Code 1 lies 0.8
to 1.8 dB above 20log10(1/16) from code 16. The step rows start at N = 4 and do not cover
codes 1 to 3.

![Gain per code](gain_codes.png)

### 4.3 Input match and stability

The table gives the worst S11 over 1.7-2.1 GHz and the worst Rollett K and |delta| over
0.1-6 GHz, each over all 16 codes (run M3, extracted). Code 16 is the worst code at every
corner.

| Corner | S11 (dB) | K | \|delta\| |
|---|---|---|---|
| tt | -11.58 | 4.12 | 0.510 |
| ss_cold | -11.56 | 3.50 | 0.529 |
| ss_hot | -11.24 | 3.23 | 0.548 |
| ff_cold | -11.10 | 5.68 | 0.484 |
| ff_hot | -11.74 | 6.10 | 0.495 |
| tt_hot_lowres | -11.60 | 4.82 | 0.495 |
| Limit | <= -8 | > 1 | < 1 |

![S11 and K at tt](sparam.png)

### 4.4 Compression, stress and supply

The compression row drives a 1.9 GHz tone at an available power of 4 dBm minus that corner's
small-signal gain, at code 16. The table gives the output power there, the cascode's RMS
drain-gate stress sqrt(v^2/2 + (vdd - vcas)^2) (or the waveform RMS, if larger), its peak
drain-source voltage, and the DC core current into rfout (run M3, extracted).

| Corner | Drive (dBm) | Output (dBm) | Stress (V) | Peak Vds (V) | Core current (mA) |
|---|---|---|---|---|---|
| tt | -9.82 | +3.83 | 0.73 | 1.97 | 16.3 |
| ss_cold | -10.20 | +3.61 | 0.63 | 1.87 | 11.5 |
| ss_hot | -10.33 | +3.75 | 0.57 | 1.73 | 16.3 |
| ff_cold | -9.99 | +3.82 | 0.96 | 2.22 | 17.1 |
| ff_hot | -8.37 | +3.86 | 0.81 | 2.01 | 24.6 |
| tt_hot_lowres | -9.21 | +3.80 | 0.57 | 1.69 | 24.3 |
| Limit | | >= +3 | <= 1.8 | | |

At ff_hot with vdd at 1.62 V the output is +3.76 dBm (run M3). Supply power with all segments
on and no drive is 29.9 mW at tt (limit 42 mW). After a VDD ramp of 10 ns or 10 us, and after
the beta multiplier is held at zero current and released, the bias starts at every corner
(lowest core current 11.5 mA at ss_cold, limit 9.5 mA), and it settles from a current kick in
105-143 ns (limit 300 ns, run M3).

### 4.5 Linearity (model)

The model (`model/`) is a memoryless AM/AM and AM/PM model with additive output noise, fitted
at each corner to transistor sweeps of codes 16 and 8 made in the same run (section 9 of
`doc/design.md`). The test signal is the NB-IoT 12-tone uplink: 12 subcarriers at 15 kHz,
QPSK, DFT-spread, pulse-shaped so that its own ACLR1 is -106.5 dBc. Its PAPR at the 0.01 %
point is 6.58 dB. ACLR1 is the power in the 180 kHz channel 200 kHz from the carrier over that
in the 180 kHz main channel, the worse side. Each operating point is set by the average
output relative to that corner's own output 1 dB compression point. The table gives the
figures of run M3 (model, on extracted-array sweeps).

| Corner | OP1dB code 16 (dBm) | OP1dB code 8 (dBm) | ACLR1 code 16 (dBc) | ACLR1 code 8 (dBc) | EVM (%) | Agreement (dB) |
|---|---|---|---|---|---|---|
| tt | +9.12 | +5.56 | -44.2 | -43.1 | 2.84 | 0.002 |
| ss_cold | +7.26 | +2.91 | -42.9 | -42.6 | 2.44 | 0.002 |
| ss_hot | +7.74 | +4.50 | -44.5 | -42.9 | 2.88 | 0.002 |
| ff_cold | +9.63 | +6.39 | -43.5 | -43.0 | 2.55 | 0.000 |
| ff_hot | +9.69 | +7.11 | -44.5 | -43.5 | 2.81 | 0.001 |
| tt_hot_lowres | +7.71 | +5.72 | -45.3 | -43.8 | 2.94 | 0.002 |
| Limit | | | <= -33 | <= -33 (stretch) | <= 3.4 (stretch) | <= 0.5 |

ACLR1 is taken at an average output 6 dB below the 1 dB point, and EVM at 3 dB below it with
the output noise added. Agreement is the difference between the model and a transistor run at
an available input 6 dB below the compression drive, a point left out of the fit. The largest
fit residual is 0.016 dB in AM/AM and 0.087 degree in AM/PM. At tt, code 16 reaches the 1 dB
point with 0.7 degree of AM/PM.

At code 8 the off segments' gates are held by a weak pull-down while their coupling capacitors
carry the drive. At the envelope's peak of the code-8 ACLR1 point, an off gate reaches 0.18-0.29 V
over the corners (0.24 V at tt, run M3), well below the threshold voltage.

![AM/AM and AM/PM at tt](am_am_pm.png)

![Output spectrum at tt, code 16](spectrum.png)

### 4.6 Output noise (estimate)

The output noise density at 1.9 GHz and code 16 is given below, into the 50 ohm load with a
50 ohm source (run M3). It comes from `.noise` at the operating point without drive, because
ngspice has no periodic noise analysis. It is therefore an estimate that leaves out noise
folded by the large signal. The termination's resistor carries 23-29 % of it and the source
resistor about as much.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | tt_hot_lowres |
|---|---|---|---|---|---|---|
| Output noise (dBm/Hz) | -153.9 | -154.8 | -152.7 | -154.5 | -153.9 | -153.2 |

## 5. Layout

The array, with its select switches, the bias replica and the vbias capacitor, is drawn in Magic
from the kit's device generators (`layout/erdix_array.tcl`). The termination and both bias
blocks are not drawn. The drawn core is given below (run S3).

| Parameter | Value |
|---|---|
| Size | 153.1 x 154.9 um (23,714 um2) |
| DRC | 0 errors, KLayout deck of the kit and Magic's full rules |
| LVS | match, 211 devices and 22 ports |
| Centroid of every segment | at the array's centre (0.000 um) |
| Transconductance rfin to rfout, code 16 | 89.9 mS at tt, 85.7 mS at ff_hot (limit 85 mS) |
| rfout, rfin wiring capacitance | 257 fF, 317 fF |

![Drawn core](erdix_array.png)

## 6. Estimated and not covered

The items below are estimates or lie outside what was simulated.

- Output noise and the noise in EVM come from `.noise` at the operating point (section 4.6).
- The model is memoryless. It holds no memory effect of the bias network or of the board, and
  it is fitted only at codes 16 and 8.
- The termination, erdix_cgm and erdix_casbias are simulated as schematics. Their wiring is not
  extracted, and they are not drawn.
- The board network is lumped, with Q = 20 inductors and no package or bond wire.
- Mismatch is run on the step rows only (30 samples at each locked corner).
- The crossings of the ranges beyond the six corners (run X2) were run once outside the
  sign-off, before the model existed, so they hold no model figure.
- There is no power-down mode, no ESD protection and no pad ring. A power-down mode with a
  defined wake-up and a second band near 900 MHz are later work.

The plots of this datasheet are made by `doc/plots.py` from run M3 (`make plots RUN=... NAME=M3`),
and each says so in its footer. The drawn core's picture is made by `layout/plot_core.py`.
