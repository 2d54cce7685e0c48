# Erdix: the project's review table

One row for each serious finding of the design review of the plan (R1-R7, "Erdix design review
of the plan", section Serious), and one for each case of the second review (issue 4). Each names
the test or run that shows it handled and the result of that run. Runs are
`signoff sim signoff/erdix.toml BENCH --corner CORNER --samples 0` on the schematic (the core
is not drawn yet) unless a row says `signoff run` (the whole sign-off, `make test`).

Run S1 is `signoff run signoff/erdix.toml` of 2026-12-20 (schematic, estimated wire loads;
corners tt, ss_cold, ss_hot, ff_cold, ff_hot and the project corner tt_hot_lowres).

## Design review of the plan: serious findings

| Finding | Handled by | Shown by | Result |
|---|---|---|---|
| R1 gain budget did not close | CS 24/0.15 at 1 mA (7.4 mS), cascode 32/0.15, Cc 206 fF (k about 0.9), Rd = 100 ohm fixture | row gain, steps bench, every corner (S1) | 14.51 dB at tt, 14.99 dB at ss_hot, 12.97 dB at ff_hot (worst); limit 10 dB on the schematic, the 1 dB for extraction still to be shown with the drawn core |
| R2 headroom at 1.62 V, x_k following Vth | Rd = 100 ohm; erdix_casbias makes vcas = Vgs(cascode replica) + Vds(triode CS replica), so x_k follows the CS overdrive | row compression and figure xk_v, compression bench at ss_cold (S1) | +3.59 dBm at ss_cold (plan: >= +3.3 dBm at every corner, +3.82 dBm at tt against >= +3.7). x_k is 0.33 V at ss_cold, below the plan's 0.40-0.45 V: a deviation, kept because raising it lifts the hot corners past 0.5 V; the compression row holds |
| R3 constant-gm current falls at cold | core current 16.3 mA at tt; beta multiplier's M1 in weak to moderate inversion, so the current moves less with mobility | rows core_current_* (steps, sparam, compression, idle), every corner (S1) | 11.7 mA at ss_cold (>= 9.5 mA), 24.4 mA at ff_hot (<= 28 mA) |
| R4 nothing proved the bias starts and is stable | DC start-up in erdix_cgm; idle bench: 10 ns and 10 us VDD ramps, a 20 uA kick into the loop, a forced zero-current state released at constant VDD; `benches/oplog.py` fails any run whose log says "Transient op finished" | rows core_current_idle, idle_restart, idle_ramps_agree, idle_flatness, idle_kick_settling, idle_kick_moves at every corner; fault no_startup (a patch that removes the start-up branch), check faults (S1) | every row met at every corner (restart 11.7-24.3 mA, kick settling 105-144 ns, flatness <= 0.08 %); fault no_startup caught (details under case 2 below) |
| R5 a failed measure could pass a row | steps and sparam stop when a code repeats the previous code's figures; compression stops when G lies outside 5-25 dB and prints G and the drive it used | fault unit_open (a patch that disconnects unit 7), row step_error (S1) | caught: step error 1.16 dB at tt with the fault, 0.057 dB without |
| R6 the idle bench would measure the DC block | 0 V sense sources at the IP's vdd and rfout pins (fixture); pdc = VDD x (I(vdd) + I(rfout)) from the transient | row supply_power, idle bench at tt (S1) | 29.9 mW after the 10 ns ramp, 29.95 mW after the 10 us ramp (limit 42 mW) |
| R7 CI time budget | benches one ngspice thread a run; steps about 2 s a run, sparam 3 s, compression 11 s, idle 10 s | S1 timed: wall and CPU | 1 min 40 s wall, 10.8 CPU-minutes (budget 150 core-minutes); the clean-clone CI run is timed in the issue note |

## Second review of the plan (issue 4)

Both cases held for the plan as written; neither fails in this design, and each is now a row.

| Case | Held for the plan? | What was run | Result | Status |
|---|---|---|---|---|
| 1. Headroom is worst hot with low Rb at 1.62 V | yes: the plan budgets headroom at ss_cold only, and no corner combined low Rb, 110 C and 1.62 V | compression bench at the project corner tt_hot_lowres (tt devices, low res and cap, 110 C, 1.62 V) and at ff_hot with vdd = 1.62 V (project row compression_hot_lowvdd) (S1) | core current 24.3 mA (not 31 mA: the multiplier's M1 is in weak inversion and the CS near moderate inversion), x_k 0.47 V at tt_hot_lowres and 0.45 V at ff_hot 1.62 V; Pout +3.80 dBm and +3.76 dBm (>= +3 dBm) | fixed: rows added at both conditions, met |
| 2. Capacitive coupling can start a dead start-up | yes: both ramps and the kick act on a bias that may have started by coupling | idle bench: u held at 0 V and q at VDD through ideal switches for 0.5 us at constant VDD, then released; row idle_restart at every corner; fault no_startup (S1) | restart current 11.7-24.3 mA at every corner. With the start-up removed (fault no_startup, rerun 2026-12-20 with `signoff sim ... idle`): at ff_hot leakage still starts both ramps (24.4 mA) but the restart stays at 0.018 mA; at tt and ss_hot the bias never starts and the run ends in an error (the kick has no current to move). Check faults caught it in S1 | fixed |
