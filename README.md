# Erdix

Erdix is a programmable-gain PA driver for the transmitter of an NB-IoT radio chip on SKY130.
It runs at 1.9 GHz (1.7-2.1 GHz input band), sits between the on-chip modulator (50 ohm source)
and an external power amplifier (50 ohm load through an off-chip choke and L-match), and sets
its gain in 16 equal segments of a single-ended cascode stage, switched by 16 static
thermometer enable pins. Supply 1.62-1.98 V, -40 to 110 C.

## Block diagram

```
 VDD ───────────┬─────────────────────────────────────────────┬──── (board: choke Lch, Q = 20)
                │                                             │
  erdix_cgm ────┤ ibias ─► replica mirror (in erdix_array) ─ vbias ─┐
  1:4 beta mult.│ icas ──► erdix_casbias ─ vcas ───────────────┐    │
  Rb res_high_po│          cascode replica over triode CS, MIM │    │
  + start-up    │                                              ▼    ▼
 rfin ──┬──────────────────► erdix_array: 16 x erdix_unit ──────────── rfout ── Cp, DC block,
        │                    (drawn core)  en0..en15                          Lm (Q = 20), 50 ohm
   erdix_term                                                                 (board, in benches)
   res_generic_po, 47 ohm

 erdix_unit k: rfin ─ Cc (MIM, 206 fF) ─ g ─ CS nfet 24/0.15 ─ x ─ cascode nfet 32/0.15 (vcas) ─ rfout
               vbias ─ transmission gate (en_k) ─ Riso 20 kohm (res_high_po) ─ g
               g ─ weak pull-down 0.42/4 (en_k = 0) ─ vss ;  en_k ─ inverter ─ en_b_k
```

An off segment opens its select switch (so vbias never moves with the code) and its weak
pull-down holds the CS gate at 0 V; its cascode gate stays on vcas, so every cell sees the same
stress. Code N = N enable pins high.

| File | Block |
|---|---|
| `spice/erdix.spice` | top: ports rfin, rfout, en0..en15, vdd, vss |
| `spice/erdix_term.spice` | shunt termination, res_generic_po, 47 ohm at 27 C |
| `spice/erdix_array.spice` | 16 separate unit instances, replica mirror, vbias MIM (the core to be drawn) |
| `spice/erdix_unit.spice` | one segment: Cc, CS, cascode, select switch, Riso, pull-down, inverter |
| `spice/erdix_cgm.spice` | constant-gm beta multiplier, cascoded, DC start-up |
| `spice/erdix_casbias.spice` | cascode bias: cascode replica over a triode CS replica, 4.7 pF MIM |
| `benches/fixture/pa_load.spice` | the board around the IP, shared by every bench, with 0 V sense sources at the IP's pins |
| `benches/*.sp` | steps, sparam, compression, idle (plain ngspice decks) |

## Results at the typical corner

Run S1: `signoff run signoff/erdix.toml` (the whole sign-off, `make test`) on 2026-12-20, on
the schematic with estimated wire loads (the core is not drawn yet). Verdict SIGNOFF OPEN: every
transistor row of the specification is met at all five corners and at the project corner
tt_hot_lowres; the two model rows are open on `signoff/pending` (not built yet).

| Row | Limit | tt | worst corner (S1) |
|---|---|---|---|
| Power gain at 1.9 GHz, code 16 | >= 10 dB | 14.51 dB | 12.97 dB (ff_hot) |
| Output power at the compression drive, code 16 | >= +3 dBm | +3.82 dBm | +3.59 dBm (ss_cold) |
| Smallest gain step, N = 2..16 | >= 0 dB | 0.50 dB | 0.45 dB (ff_hot); 0.45 dB over 150 mismatch samples |
| Largest step error, N = 4..16 | <= 0.5 dB | 0.057 dB | 0.108 dB (ff_hot); 0.121 dB over 150 mismatch samples |
| S11, 1.7-2.1 GHz, every code | <= -8 dB | -13.9 dB | -12.8 dB (ss_hot) |
| Rollett K, 0.1-6 GHz, every code | > 1 | 12.6 | 11.4 (ss_hot) |
| abs(delta), 0.1-6 GHz, every code | < 1 | 0.47 | 0.51 (ss_hot) |
| Supply power, no drive (tt only) | <= 42 mW | 29.9 mW | |
| Cascode RMS drain-gate stress | <= 1.8 V | 0.73 V | 0.96 V (ff_cold) |
| Cascode peak drain-source (reported) | none | 1.97 V | 2.22 V (ff_cold) |
| Core current into rfout (project row) | 9.5-28 mA | 16.3 mA | 11.7 mA (ss_cold), 24.4 mA (ff_hot) |
| ACLR1, model agreement (model rows) | | not built | on `signoff/pending` |

The cascode's peak drain-source voltage exceeds 1.8 V at the fast and typical corners; the
specification reports it and binds only the RMS drain-gate stress, which has margin.

## Commands

This project needs `signoff`, the project's sign-off tool, with ngspice and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that everything that failed is listed, with its reason, in `signoff/pending`.

- `make sim`: every bench at the typical corner, then the table of results (the main job).
- `make test`: what CI runs: `signoff run signoff/erdix.toml`, which fails on SIGNOFF FAIL or
  ERROR, then prints `signoff/pending`.
- While designing: `signoff sim signoff/erdix.toml BENCH --corner tt --samples 0`.

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`.

## Documents

- `docs/review.md`: the project's review table (findings R1-R7 of the design review, and the
  second review's cases), each with the run that shows it handled.
- `docs/failures.md`: each design failure met, with its cause and fix.
- `signoff/pending`: every open row and every part of the specification not built yet.
