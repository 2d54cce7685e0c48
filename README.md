# Erdix

Erdix is a programmable-gain PA driver for the transmitter of an NB-IoT radio chip on SKY130.
It runs at 1.9 GHz (1.7-2.1 GHz input band) between the on-chip modulator (50 ohm source) and
an external power amplifier (50 ohm load through an off-chip choke and L-match). Its gain is set
in 16 equal segments of one single-ended cascode stage, switched by 16 static thermometer
enable pins. Supply 1.62-1.98 V, -40 to 110 C.

## 1. Block diagram

```
 vdd ───────┬──────────────────────────────────────────────────┐
            │                                                  │ choke Lch (board)
  erdix_cgm ┤ ibias ─► replica mirror ─ vbias ───────────┐     │
            │ icas ──► erdix_casbias ── vcas ───────┐    │     │
                                                    ▼    ▼     │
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
drawn core, so every segment, and every code, has its centroid at the centre. The design is
described in `doc/design.md`.

The sources are listed below.

| File | Contents |
|---|---|
| `spice/erdix.spice` | top: ports rfin, rfout, en0..en15, vdd, vss |
| `spice/erdix_term.spice` | shunt termination, res_generic_po, 47 ohm at 27 C |
| `spice/erdix_array.spice` | drawn core: 16 segment instances, bias replica, vbias MIM |
| `spice/erdix_unit.spice` | one segment: two halves, select switch, pull-down, inverter |
| `spice/erdix_half.spice` | half of a segment: Cc, Riso, CS, cascode |
| `spice/erdix_cgm.spice` | constant-gm beta multiplier, cascoded, DC start-up |
| `spice/erdix_casbias.spice` | cascode bias: cascode replica over a triode CS replica |
| `layout/erdix_array.tcl` | the drawn core, Magic Tcl from the kit's device generators |
| `layout/plot_core.py` | `doc/erdix_array.png` from the drawn core |
| `benches/fixture/` | the board around the IP (`pa_load.spice`) and the enable sources |
| `benches/*.sp` | steps, sparam, compression, idle, array_gm (ngspice decks) |
| `benches/model.py` | model bench: transistor sweeps of codes 16 and 8 (`model_small.sp`, `model_stair.sp`), then the model |
| `model/` | Python model: sweep file, AM/AM and AM/PM fit, NB-IoT test signal, ACLR1 and EVM |
| `tests/` | pytest cases of the model, with the project's own inputs in `tests/cases/` |
| `signoff/erdix.toml` | sign-off of the whole driver at every corner, with the locked limits |
| `signoff/erdix_array.toml` | sign-off of the drawn core: DRC, LVS, extraction, its own row |
| `crossings/erdix.toml` | the corner crossings, run by `make crossings` outside CI |
| `doc/plots.py` | the datasheet's plots from a sign-off run |

## 2. Results

The table below gives every row of the specification. The rows of `signoff/erdix.toml` come
from run M3, `signoff run signoff/erdix.toml --only spec` on 2026-12-20, and those of
`signoff/erdix_array.toml` from run S3, `make test` of the same day. The array `erdix_array` is
simulated from its extraction (Magic, capacitance only); the termination and both bias blocks
stay schematic. signoff prints the rows of `signoff/erdix.toml` as "met on the schematic"
because three of its four blocks are schematic. Mismatch is 30 fixed-seed samples at each of
the five locked corners. The model rows come from the Python model, fitted at each corner to
transistor sweeps of the same run.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| Power gain at 1.9 GHz, code 16 | >= 10 dB | 13.82 dB | 12.37 dB (ff_hot) |
| Output power at the compression drive, code 16 | >= +3 dBm | +3.83 dBm | +3.61 dBm (ss_cold) |
| Smallest gain step, N = 2..16 | >= 0 dB | 0.486 dB | 0.444 dB (ff_hot); 0.439 dB over mismatch |
| Largest step error, N = 4..16 | <= 0.5 dB | 0.079 dB | 0.130 dB (ff_hot); 0.161 dB over mismatch |
| S11, 1.7-2.1 GHz, every code | <= -8 dB | -11.6 dB | -11.1 dB (ff_cold) |
| Rollett K, 0.1-6 GHz, every code | > 1 | 4.12 | 3.23 (ss_hot) |
| abs(delta), 0.1-6 GHz, every code | < 1 | 0.51 | 0.55 (ss_hot) |
| Supply power, no drive (tt only) | <= 42 mW | 29.9 mW | |
| Cascode RMS drain-gate stress | <= 1.8 V | 0.73 V | 0.96 V (ff_cold) |
| Cascode peak drain-source voltage (reported) | none | 1.97 V | 2.22 V (ff_cold) |
| Start-up: lowest core current after ramps and restart | >= 9.5 mA | 16.3 mA | 11.5 mA (ss_cold) |
| Bias loop settling after a kick | <= 300 ns | 121 ns | 143 ns (ss_hot) |
| Array transconductance, rfin to rfout, code 16 | >= 85 mS | 89.9 mS | 85.7 mS (ff_hot) |
| Core area (reported) | none | 23,714 um2 (153.1 x 154.9 um) | |
| ACLR1, code 16, 6 dB below the 1 dB point (model) | <= -33 dBc | -44.2 dBc | -42.9 dBc (ss_cold) |
| Model agreement at 6 dB below the compression drive | <= 0.5 dB | 0.002 dB | 0.002 dB (ss_cold) |
| EVM, 3 dB below the 1 dB point, with noise (model, stretch) | <= 3.4 % | 2.84 % | 2.94 % (tt_hot_lowres) |
| ACLR1, code 8 (model, stretch) | <= -33 dBc | -43.1 dBc | -42.6 dBc (ss_cold) |
| Output 1 dB compression point, code 16 (reported) | none | +9.12 dBm | +7.26 dBm (ss_cold) |

Every transistor row is also met at the project corner tt_hot_lowres (tt devices, low res/cap,
110 C, 1.62 V). The cascode's peak drain-source voltage exceeds 1.8 V at the fast and typical
corners; the specification reports it and binds only the RMS drain-gate stress. The crossings
of the operating ranges are recorded in `doc/crossings.md`.

## 3. Commands

This project needs `signoff`, the project's sign-off tool, with ngspice, Magic, Netgen, KLayout
and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/` (GDS and .mag) |
| `make sim` | every bench, the model included, at the typical corner on the drawn core, then the table of results |
| `make pytest` | the model's tests |
| `make test` | what CI runs: the model's tests, the layout, then `signoff run` on every configuration in `signoff/`, then `signoff/pending`; fails on a failed test or on SIGNOFF FAIL or ERROR |
| `make plots RUN=... NAME=...` | the datasheet's plots from a finished sign-off run |
| `make crossings` | the four benches at every crossing of the ranges (outside CI) |

While designing: `signoff sim signoff/erdix.toml BENCH --corner tt --samples 0`.
`.ci/run` installs the Python packages of `requirements.txt`, checks the tools and calls
`make test`, timed. Run M3, the rows of `signoff/erdix.toml` without the faults check, took
8 min 2 s of wall time and 59 CPU-minutes on 8 cores. The model bench's ngspice runs take
2.9-3.1 CPU-minutes a corner in that run (figure sweep_cpu_min), and the faults check runs the
bench at every corner twice more, without and with the fault mirror_slip. `make crossings` is not part of CI.

## 4. Documents

- `doc/datasheet.md`: the datasheet, every figure marked model, schematic or extracted.
- `doc/design.md`: the design, block by block, the testbenches and the model.
- `doc/design_review.rst`: the review table, each case with the run that covers it.
- `doc/crossings.md`: the corner crossings and their results.
- `doc/failures.md`: each design failure met, with its cause and fix.
- `signoff/pending`: every open row and every part of the specification not built yet.
