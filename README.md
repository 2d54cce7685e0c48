# Erdix

Erdix is a programmable-gain PA driver for the transmitter of an NB-IoT radio chip on SKY130.
It runs at 1.9 GHz (1.7-2.1 GHz input band) or, on a second board, at 900 MHz (0.8-1.0 GHz)
between the on-chip modulator (50 ohm source) and an external power amplifier (50 ohm load
through an off-chip choke and L-match); the board chooses the band. Its gain is set
in 16 equal segments of one single-ended cascode stage, switched by 16 static thermometer
enable pins. Pin pd high turns it off, down to leakage, and pd low brings it back within
about 0.45 us at every corner. Supply 1.62-1.98 V, -40 to 110 C.

## 1. Block diagram

```
 vdd ───────┬──────────────────────────────────────────────────┐
            │                                                  │ choke Lch (board)
  erdix_cgm ┤ ibias ─► replica mirror ─ vbias ───────────┐     │
    ▲       │ icas ──► erdix_casbias ── vcas ───────┐    │     │
 pd ┴──────────────────────┘                        ▼    ▼     │
 rfin ──┬──────────────────────────────────►  erdix_array ─────┴── rfout ── board: Cp, DC block,
        │                                   16 x erdix_unit                 Lm, 50 ohm load
   erdix_term                               en0 .. en15 (drawn core)

 erdix_unit k   vbias ─ select switch (on when en_k) ─ s ─┬─ erdix_half a ─┬─ rfout
                                                          └─ erdix_half b ─┘
                s ─ weak pull-down (on when en_k = 0) ─ vss
 erdix_half     rfin ─ Cc ─ g ─ CS ─ x ─ cascode (gate vcas) ─ rfout
                s ─ Riso ─ g
```

An off segment opens its select switch, so vbias never moves with the code, and its pull-down
holds both CS gates at 0 V. Every cascode gate stays on vcas, so off cells see the same stress
as on cells. The two halves of a segment are placed point-symmetric about the centre of the
drawn core, so every segment, and every code, has its centroid at the centre. The cascode
gates are decoupled inside the drawn core, at both ends of every row, and ibias reaches the
replica on its own wire, so no DC flows along the rail that the select switches tap. The design
is described in `doc/design.md`.

The sources are listed below.

| File | Contents |
|---|---|
| `spice/erdix.spice` | top: ports rfin, rfout, en0..en15, pd, vdd, vss |
| `spice/erdix_term.spice` | shunt termination, res_generic_po, 47 ohm at 27 C |
| `spice/erdix_array.spice` | drawn core: 16 segment instances, bias replica, vbias MIM, vcas MIMs |
| `spice/erdix_unit.spice` | one segment: two halves, select switch, pull-down, inverter |
| `spice/erdix_half.spice` | half of a segment: Cc, Riso, CS, cascode |
| `spice/erdix_cgm.spice` | constant-gm beta multiplier, cascoded, DC start-up, vcas interlock, power-down switches |
| `spice/erdix_casbias.spice` | cascode bias: cascode replica over a triode CS replica, power-down switches |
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

The table below gives every row of the specification, for each band. The rows of
`signoff/erdix.toml` come from run R3, `signoff run signoff/erdix.toml --only spec` at commit
b11a34c on 2026-12-21, and those of `signoff/erdix_array.toml` from run S5,
`signoff run signoff/erdix_array.toml` at commit 1d093dc (the drawn core is unchanged since).
Every 1.9 GHz and power-down figure below is the same in run R2 at commit 1d093dc, whose tables
the datasheet's sections 4 and 5 give. The array `erdix_array` is simulated from its
extraction (Magic, capacitance only); the termination and both bias blocks stay schematic.
signoff prints the rows of `signoff/erdix.toml` as "met on the schematic" because three of its
four blocks are schematic. Mismatch is 30 fixed-seed samples at each of the five locked
corners, at 1.9 GHz. The model rows come from the Python model, fitted at each corner to
transistor sweeps of the same run. A dash marks a row that does not depend on the board and is
run on the 1.9 GHz board only, or a code-8 row, which stays at 1.9 GHz.

| Row | Limit | 1.9 GHz, tt | 1.9 GHz, worst (corner) | 0.9 GHz, tt | 0.9 GHz, worst (corner) |
|---|---|---|---|---|---|
| Power gain at the band's centre, code 16 | >= 10 dB | 13.96 dB | 12.62 dB (ff_hot) | 14.15 dB | 12.81 dB (ff_hot) |
| Output power at the compression drive, code 16 | >= +3 dBm | +3.85 dBm | +3.62 dBm (ss_cold) | +3.86 dBm | +3.59 dBm (ss_cold) |
| Smallest gain step, N = 2..16 | >= 0 dB | 0.493 dB | 0.452 dB (ff_hot); 0.446 dB over mismatch | 0.499 dB | 0.455 dB (ff_hot) |
| Largest step error, N = 4..16 | <= 0.5 dB | 0.073 dB | 0.120 dB (ff_hot); 0.135 dB over mismatch | 0.067 dB | 0.117 dB (ff_hot) |
| S11 over the band (1.7-2.1 GHz or 0.8-1.0 GHz), every code | <= -8 dB | -11.0 dB | -10.6 dB (ss_hot) | -16.3 dB | -14.2 dB (ff_cold) |
| Rollett K, 0.1-6 GHz, every code | > 1 | 3.99 | 3.19 (ss_hot) | 7.35 | 5.65 (ss_hot) |
| abs(delta), 0.1-6 GHz, every code | < 1 | 0.55 | 0.59 (ss_hot) | 0.56 | 0.60 (ss_hot) |
| Supply power, no drive (tt only) | <= 42 mW | 30.1 mW | | - | |
| Cascode RMS drain-gate stress at full swing (D + 14 dB) | <= 1.8 V | 1.38 V | 1.62 V (ff_cold) | 1.39 V | 1.62 V (ff_cold) |
| Cascode peak drain-source voltage at full swing (reported) | none | 2.84 V | 3.28 V (ff_cold) | 2.86 V | 3.28 V (ff_cold) |
| Start-up: lowest core current after ramps and restart | >= 9.5 mA | 16.3 mA | 11.5 mA (ss_cold) | - | - |
| Bias loop settling after a kick | <= 300 ns | 140 ns | 163 ns (ss_hot) | - | - |
| Array transconductance, rfin to rfout, code 16 | >= 85 mS | 90.8 mS | 86.8 mS (ss_cold) | - | - |
| Drawn array area, without the bias blocks and termination (reported) | none | 24,451 um2 (157.9 x 154.9 um) | | - | |
| ACLR1, code 16, 6 dB below the 1 dB point (model) | <= -33 dBc | -44.7 dBc | -43.0 dBc (ss_cold) | -45.1 dBc | -42.8 dBc (ss_cold) |
| Model agreement at 6 dB below the compression drive | <= 0.5 dB | 0.004 dB | 0.004 dB (tt, ss_cold) | 0.005 dB | 0.007 dB (ss_cold) |
| Model agreement at the sweep level nearest OP1dB (project) | <= 0.5 dB | 0.024 dB | 0.024 dB (tt) | 0.032 dB | 0.032 dB (tt) |
| EVM, 3 dB below the 1 dB point, with noise (model; stretch at 1.9 GHz, reported at 0.9 GHz) | <= 3.4 % at 1.9 GHz | 2.93 % | 3.02 % (ff_hot) | 3.00 % | 3.05 % (ff_hot) |
| EVM of the undistorted test signal against ideal QPSK (reported floor) | none | 5.43 % | 5.43 % | 5.43 % | 5.43 % |
| ACLR1, code 8 (model, stretch) | <= -33 dBc | -43.0 dBc | -42.6 dBc (ff_cold) | - | - |
| Output 1 dB compression point, code 16, against the `.ac` gain (reported) | none | +9.32 dBm | +7.27 dBm (ss_cold) | +9.36 dBm | +7.05 dBm (ss_cold) |
| Code 8 from four pin sets, gain spread (project) | <= 0.1 dB | 0.039 dB | 0.045 dB (tt_hot_lowres) | 0.027 dB | 0.035 dB (ff_cold) |
| Off current, pd high (tt) | <= 1 uA | 0.014 uA | | - | |
| Off current, pd high | <= 10 uA | 0.014 uA | 1.91 uA (ff_hot) | - | - |
| Wake time, pd low to the core current within 1 % | <= 1000 ns | 311 ns | 423 ns (ss_hot) | - | - |
| Core current after wake-up | >= 9.5 mA | 16.3 mA | 11.5 mA (ss_cold) | - | - |
| Core current overshoot after release and after a 10 ns ramp (project) | <= 1.2 x | 1.000 x | 1.000 x | - | - |
| Tone gain at the wake time from final, and its largest rise (project) | <= 0.2 dB, <= 0.5 dB | 0.026 dB, 0.020 dB | 0.029 dB (ss_cold), 0.028 dB (ff_cold) | - | - |
| S11 and S21 in power-down (project) | <= -8 dB, <= -20 dB | -14.5 dB, -34.5 dB | -13.2 dB (ff_cold), -33.9 dB (ss_hot) | -19.7 dB, -40.7 dB | -15.6 dB (ff_cold), -40.0 dB (ss_hot) |
| Drain-gate voltage in power-down (project) | <= 1.8 V | 1.39 V | 1.68 V (ff_hot) | - | - |

Every transistor row is also met at the project corner tt_hot_lowres (tt devices, low res/cap,
110 C, 1.62 V). At full swing the cascode's drain rises up to 3.3 V above its source at the RF
peaks, well above the 1.8 V rating of nfet_01v8; the specification binds only the RMS
drain-gate stress and reports the peak, and the lifetime under these peaks is not assessed
(`doc/datasheet.md`, section 4.4). The crossings of the operating ranges are recorded in
`doc/crossings.md`.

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
`make test`, timed. Run R3, the rows of `signoff/erdix.toml` of both bands without the faults
check, took 39 min 37 s of wall time and 175 CPU-minutes with five jobs, while `make crossings`
ran beside it on three more cores of the same 8, so its wall time is not CI's. The model
bench's ngspice runs take 3.8-4.5 CPU-minutes a corner at 1.9 GHz (codes 16 and 8) and 2.2-2.6
at 0.9 GHz (code 16) in that run (figure sweep_cpu_min). The faults check runs a row's bench at
every corner twice more, without and with the fault, so the model's fault mirror_slip is judged
on aclr1_900, the cheaper of the two model benches. The wake_gain bench, with its tone through
1.2 us of wake-up, takes about 6-7 CPU-minutes a corner (timed at tt, ss_cold and ff_cold with
`signoff sim`), the powerdown bench about 1.3. `make sim` took 6 min 59 s of wall time and 27
CPU-minutes for both bands on 8 cores (2026-12-21, on the tree just before commit b11a34c); its
wall time is the wake_gain run's, the longest single run. `make crossings` is not part of CI.

## 4. Documents

- `doc/datasheet.md`: the datasheet, every figure marked model, schematic or extracted.
- `doc/design.md`: the design, block by block, the testbenches and the model.
- `doc/design_review.rst`: the review table, each case with the run that covers it.
- `doc/crossings.md`: the corner crossings and their results.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `signoff/pending`: every open row and every part of the specification not built yet.
