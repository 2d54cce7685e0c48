# Erdix

Erdix is a programmable-gain PA driver for the transmitter of an NB-IoT radio chip on SKY130.
It runs at 1.9 GHz (1.7-2.1 GHz input band) or, on a second board, at 900 MHz (0.8-1.0 GHz)
between the on-chip modulator (50 ohm source) and an external power amplifier (50 ohm load
through an off-chip choke and L-match); the board chooses the band. Its gain is set
in 16 equal segments of one single-ended cascode stage, thin-oxide common-source devices under
thick-oxide cascodes, switched by 16 static thermometer enable pins. Its RF input is rated to
+8 dBm into any load up to 3:1. Pin pd high turns it off, down to leakage, and pd low brings it
back within about 0.5 us at every corner. Supply 1.62-1.98 V, -40 to 110 C.

## 1. Block diagram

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
 erdix_half     rfin ─ Cc ─ g ─ CS ─ x ─ thick-oxide cascode (gate vcas) ─ rfout
                s ─ Riso ─ g ;  vcas ─ local MIM ─ vss
```

An off segment opens its select switch, so vbias never moves with the code, and its pull-down
holds both CS gates at 0 V. Every cascode gate stays on vcas, so off cells see the same stress
as on cells. The two halves of a segment are placed point-symmetric about the centre of the
drawn core, so every segment, and every code, has its centroid at the centre. The cascode
gates are decoupled inside the drawn core, in every half-cell and at both ends of every row,
and ibias reaches the replica on its own wire, so no DC flows along the rail that the select
switches tap. The cascode bias feeds its stack with two currents, icas between its devices and
ishift at its top, because vcas sits within 0.07-0.6 V of vdd. The design is described in
`doc/design.md`.

The sources are listed below.

| File | Contents |
|---|---|
| `spice/erdix.spice` | top: ports rfin, rfout, en0..en15, pd, vdd, vss |
| `spice/erdix_term.spice` | shunt termination, res_generic_po, 47 ohm at 27 C |
| `spice/erdix_array.spice` | drawn core: 16 segment instances, bias replica, vbias MIM, vcas MIMs |
| `spice/erdix_unit.spice` | one segment: two halves, select switch, pull-down, inverter |
| `spice/erdix_half.spice` | half of a segment: Cc, Riso, thin-oxide CS, thick-oxide cascode, local vcas MIM |
| `spice/erdix_cgm.spice` | constant-gm beta multiplier, cascoded, DC start-up, vcas interlock, power-down switches |
| `spice/erdix_casbias.spice` | cascode bias: thick-oxide cascode replica over a triode CS replica, power-down switches |
| `layout/erdix_array.tcl` | the drawn core, Magic Tcl from the kit's device generators |
| `layout/plot_core.py` | `doc/erdix_array.png` from the drawn core |
| `benches/fixture/` | the boards around the IP (`pa_load.spice` at 1.9 GHz, `pa_load_900.spice` at 900 MHz), each setting its band; the enable sources, the pd driver (`pd.spice`) and the rated RF input (`rating.spice`) |
| `benches/*.sp` | steps, sparam, compression, vswr and their 900 MHz decks (`*_900.sp`), idle, powerdown, wake_gain, rfout_cap, array_gm, rc_check (ngspice decks) |
| `benches/analysis/` | the steps, sparam, compression and vswr analyses that both bands' decks include after their board |
| `benches/rc_nets.py` | the net groups of the array's RC extraction for `make rc` |
| `benches/model.py` | model bench: transistor sweeps of codes 16 and 8 (`model_small.sp`, `model_stair.sp`), then the model; `--band 900` sweeps code 16 on the 900 MHz board |
| `model/` | Python model: sweep file, AM/AM and AM/PM fit, NB-IoT test signal, ACLR1 and EVM |
| `tests/` | pytest cases of the model, with the project's own inputs in `tests/cases/` |
| `signoff/erdix.toml` | sign-off of the whole driver at every corner, with the locked limits |
| `signoff/erdix_array.toml` | sign-off of the drawn core: DRC, LVS, extraction, its transconductance and area |
| `crossings/erdix.toml` | the corner crossings, run by `make crossings` outside CI |
| `doc/plots.py` | the datasheet's plots from a sign-off run |

## 2. Results

The table below gives every row of the specification, for each band, with the project's rows
on the thick-oxide cascode. The rows of `signoff/erdix.toml` and `signoff/erdix_array.toml`
come from run R5, `make test` at commit 4b707cc on 2026-12-21, which signs off both
configurations; the mismatched-load rows at the corners that CI leaves out come from run VS1,
`make vswr` at commit 03598dc. The array `erdix_array` is simulated from its extraction (Magic,
capacitance only); the termination and both bias blocks stay schematic. signoff prints the rows
of `signoff/erdix.toml` as "met on the schematic" because three of its four blocks are
schematic. Mismatch is 30 fixed-seed samples at each of the five locked corners, at 1.9 GHz.
The model rows come from the Python model, fitted at each corner to transistor sweeps of the
same run. A dash marks a row that does not depend on the board and is run on the 1.9 GHz board
only, or a code-8 row, which stays at 1.9 GHz.

| Row | Limit | 1.9 GHz, tt | 1.9 GHz, worst (corner) | 0.9 GHz, tt | 0.9 GHz, worst (corner) |
|---|---|---|---|---|---|
| Power gain at the band's centre, code 16 | >= 10 dB | 14.38 dB | 13.18 dB (ff_hot) | 14.63 dB | 13.46 dB (ff_hot) |
| Output power at the compression drive, code 16 | >= +3 dBm | +3.78 dBm | +3.54 dBm (ss_cold) | +3.81 dBm | +3.53 dBm (ss_cold) |
| Smallest gain step, N = 2..16 | >= 0 dB | 0.514 dB | 0.486 dB (ff_hot); 0.482 dB over mismatch | 0.517 dB | 0.490 dB (ff_hot) |
| Largest step error, N = 4..16 | <= 0.5 dB | 0.054 dB | 0.085 dB (ff_hot); 0.118 dB over mismatch | 0.046 dB | 0.077 dB (ff_cold) |
| S11 over the band (1.7-2.1 GHz or 0.8-1.0 GHz), every code | <= -8 dB | -10.7 dB | -10.2 dB (ff_cold) | -15.9 dB | -13.9 dB (ff_cold) |
| Rollett K, 0.1-6 GHz, every code | > 1 | 3.98 | 3.58 (ss_cold) | 7.94 | 6.99 (ss_hot) |
| abs(delta), 0.1-6 GHz, every code | < 1 | 0.57 | 0.61 (ss_hot) | 0.58 | 0.62 (ss_hot) |
| Supply power, no drive (tt only) | <= 42 mW | 29.6 mW | | - | |
| Cascode RMS drain-gate stress at full swing (the rated +8 dBm) | <= 1.8 V | 1.33 V | 1.55 V (ff_cold) | 1.34 V | 1.55 V (ff_cold) |
| Cascode peak drain-source voltage at full swing (reported; thick oxide, 11 V range) | none | 2.92 V | 3.37 V (ff_cold) | 2.92 V | 3.36 V (ff_cold) |
| Into 3:1 at the rated input, every 45 degrees: thin CS peaks, g-x, g-vss, x-vss (project) | <= 1.95 V | 1.58 V | 1.64 V (ss_hot, run VS1) | 1.62 V | 1.66 V (ss_hot, run VS1) |
| Into 3:1 at the rated input: thick cascode gate-drain, gate-source, drain-source peaks (project) | <= 5.0, 5.0, 10.5 V | 2.61, 1.44, 3.47 V | 3.14 V (ff_cold), 1.54 V (ff_hot), 3.97 V (ff_cold) | 2.63, 1.45, 3.46 V | 3.13 V (ff_cold), 1.56 V (ff_hot), 3.96 V (ff_cold) |
| Into 3:1 at the rated input: output power over the phases (reported) | none | +8.5 to +11.6 dBm | spread 2.2-3.4 dB over the corners | +8.5 to +11.9 dBm | spread 2.4-3.6 dB over the corners |
| icas mirror M6: Vds above its Vdsat (project) | >= 0 V | 1.23 V | 0.80 V (tt_hot_lowres) | - | - |
| x_k above the CS's Vdsat over the RF cycle at the compression drive (project) | >= 0 V | 0.137 V | 0.057 V (tt_hot_lowres) | 0.135 V | 0.056 V (tt_hot_lowres) |
| Replica's x against a unit's (project) | <= 20 mV | 1.9 mV | 14.9 mV (tt_hot_lowres) | - | - |
| Capacitance at rfout, the IP alone, code 16 (reported) | none | 1.024 pF | 0.99-1.06 pF | 1.021 pF | 0.99-1.06 pF |
| Start-up: lowest core current after ramps and restart | >= 9.5 mA | 15.9 mA | 11.3 mA (ss_cold) | - | - |
| Bias loop settling after a kick | <= 300 ns | 162 ns | 196 ns (ss_hot) | - | - |
| Array transconductance, rfin to rfout, code 16 | >= 85 mS | 91.8 mS | 86.9 mS (ff_hot) | - | - |
| Drawn array area, without the bias blocks and termination (reported) | none | 37,767 um2 (157.9 x 239.2 um) | | - | |
| ACLR1, code 16, 6 dB below the 1 dB point (model) | <= -33 dBc | -43.4 dBc | -42.7 dBc (ff_hot) | -44.2 dBc | -42.9 dBc (ss_cold) |
| Model agreement at 6 dB below the compression drive | <= 0.5 dB | 0.000 dB | 0.005 dB (ff_cold) | 0.002 dB | 0.003 dB (ss_cold) |
| Model agreement at the sweep level nearest OP1dB (project) | <= 0.5 dB | 0.002 dB | 0.002 dB (tt, ff_cold, ff_hot) | 0.001 dB | 0.005 dB (ff_hot) |
| EVM, 3 dB below the 1 dB point, with noise (model; stretch at 1.9 GHz, reported at 0.9 GHz) | <= 3.4 % at 1.9 GHz | 2.92 % | 3.35 % (ff_hot) | 2.85 % | 3.03 % (ff_hot) |
| EVM of the undistorted test signal against ideal QPSK (reported floor) | none | 5.43 % | 5.43 % | 5.43 % | 5.43 % |
| ACLR1, code 8 (model, stretch) | <= -33 dBc | -42.9 dBc | -42.6 dBc (tt_hot_lowres) | - | - |
| Output 1 dB compression point, code 16, against the `.ac` gain (reported) | none | +8.58 dBm | +6.20 dBm (ss_cold) | +8.67 dBm | +6.17 dBm (ss_cold) |
| Code 8 from four pin sets split by switch position, gain spread (project) | <= 0.1 dB | 0.001 dB | 0.002 dB (tt_hot_lowres) | 0.002 dB | 0.005 dB (ff_hot) |
| Off current, pd high (tt) | <= 1 uA | 0.024 uA | | - | |
| Off current, pd high | <= 10 uA | 0.024 uA | 1.92 uA (ff_hot) | - | - |
| Wake time, pd low to the core current within 1 % | <= 1000 ns | 345 ns | 490 ns (ss_hot) | - | - |
| Core current after wake-up | >= 9.5 mA | 15.9 mA | 11.3 mA (ss_cold) | - | - |
| Core current overshoot after release and after a 10 ns ramp (project) | <= 1.2 x | 1.000 x, 1.009 x | 1.003 x (ss_cold), 1.015 x (ff_cold) | - | - |
| Tone gain at the wake time from final, and its largest rise (project) | <= 0.2 dB, <= 0.5 dB | 0.107 dB, 0.039 dB | 0.124 dB (ss_cold), 0.057 dB (ss_cold) | - | - |
| S11 and S21 in power-down (project) | <= -8 dB, <= -20 dB | -13.7 dB, -36.5 dB | -12.7 dB (ff_cold), -36.4 dB (ss_hot) | -19.1 dB, -42.7 dB | -15.3 dB (ff_cold), -42.5 dB (ss_hot) |
| Drain-gate voltage in power-down (project) | <= 1.8 V | 1.23 V | 1.60 V (ff_hot) | - | - |

Every transistor row is also met at the project corner tt_hot_lowres (tt devices, low res/cap,
110 C, 1.62 V). One item of the work is open: on an RC extraction of the drawn core (`make rc`,
run RC1) the vss return of the CS sources loses 0.260 dB of gain, against the 0.15 dB that the
redrawn half-cell was to reach; it is listed in `signoff/pending` with its reason. The
crossings of the operating ranges are recorded in `doc/crossings.md`, and the figures before
and after the thick-oxide cascode in `doc/design.md`, section 12.6.

## 3. Commands

This project needs `signoff`, the project's sign-off tool, with ngspice, Magic, Netgen, KLayout
and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/` (GDS and .mag) |
| `make sim` | every bench of both bands, the models included, at the typical corner on the drawn core, side by side on `JOBS` cores (default: all), then the table of results |
| `make pytest` | the model's tests |
| `make test` | what CI runs: the model's tests, the layout, then `signoff run` on every configuration in `signoff/`, then `signoff/pending`; fails on a failed test or on SIGNOFF FAIL or ERROR |
| `make plots RUN=... NAME=...` | the datasheet's plots from a finished sign-off run |
| `make crossings` | the shortest benches, with the 900 MHz steps and sparam, at every crossing of the ranges (outside CI) |
| `make vswr` | the mismatched-load benches of both bands at ss_cold, ss_hot and tt_hot_lowres, the corners that CI leaves out (outside CI) |
| `make rc` | the drawn core extracted with resistance, then the gain with each group of nets shorted and the spread of the units' bias at tt (outside CI) |

While designing: `signoff sim signoff/erdix.toml BENCH --corner tt --samples 0`.
`.ci/run` installs the Python packages of `requirements.txt`, checks the tools and calls
`make test`, timed, which runs the model's tests and `signoff run` on both configurations side
by side. Run R5, `make test` on this 8-core machine with nothing beside it, took 28 min 52 s of
wall time and 176 CPU-minutes: the spec check of `signoff/erdix.toml` 1344 s, its faults check
385 s. The CPU time of one run of each bench at a corner, with eight runs side by side, is
given in `doc/design.md`, section 12.7; the longest are wake_gain (about 5.6 CPU-minutes a
corner) and vswr (5.5, at tt, ff_cold and ff_hot only). The faults check runs a row's bench at
every corner again with the fault, so the model's fault mirror_slip is judged on aclr1_900, the
cheaper of the two model benches. `make crossings`, `make vswr` and `make rc` are not part of
CI.

## 4. Documents

- `doc/datasheet.md`: the datasheet, every figure marked model, schematic or extracted.
- `doc/design.md`: the design, block by block, the testbenches and the model.
- `doc/design_review.rst`: the review table, each case with the run that covers it.
- `doc/crossings.md`: the corner crossings and their results.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `signoff/pending`: every open row and every part of the specification not built yet.
