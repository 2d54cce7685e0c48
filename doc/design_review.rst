Erdix design review
===================

The plan of Erdix was reviewed before any circuit existed, a second time for headroom and
start-up, and a third time before the drawn core and the model were begun. Every fault shown
there with a concrete case is kept below with its fix and the run that covers it.

Results marked S1 come from ``signoff run signoff/erdix.toml`` of 2026-12-20 on the schematic
with estimated wire loads. Results marked S3 come from ``make test`` of 2026-12-20, which runs
``signoff run`` on ``signoff/erdix.toml`` and ``signoff/erdix_array.toml`` with the array
extracted from its layout (capacitance only) and the other blocks schematic. Results marked M3
come from ``signoff run signoff/erdix.toml --only spec`` of 2026-12-20 with the model bench, on
the extracted array. A fourth review went through the landed core and model after every row
had been signed off, and its cases (D1-D3, M1-M2 and the minor ones) close the table. Results
marked R1 come from ``signoff run signoff/erdix.toml --only spec`` of 2026-12-21 at commit
4e0c84b, S4 from ``signoff run signoff/erdix_array.toml`` of the same commit, and X4 from
``make crossings`` of the same day. The plan of the power-down mode was reviewed before it was
built, and its cases (P1-P4) end the table. Results marked R2 come from ``signoff run
signoff/erdix.toml --only spec`` of 2026-12-21 at commit 1d093dc, S5 from ``signoff run
signoff/erdix_array.toml`` of the same commit, and X6 from ``make crossings`` of the same
commit. The plan of the second band near 900 MHz was reviewed before it was built, and its
case (B1) with the review's corrected budgets closes the table. Results marked R3 come from
``signoff run signoff/erdix.toml --only spec`` of 2026-12-21 at commit b11a34c, and X8 from
``make crossings`` of the same commit. The repaired core was reviewed once more, and its
reliability plan (the thick-oxide cascode, the rated input and the mismatched load) before it
was built; their cases (V1-V4, E1-E5) close the table. Results marked R5 come from ``make
test`` of 2026-12-21 at commit 4b707cc, which signs off ``signoff/erdix.toml`` and
``signoff/erdix_array.toml``; VS1, RC1 and X9 come from ``make vswr``, ``make rc`` and ``make
crossings`` at commit 03598dc, which differs from 4b707cc in no simulated figure. The table
lists each case in the order of the reviews, with two rows for the drawn core and the
crossings before the fourth review's.

.. list-table::
   :header-rows: 1
   :widths: 30 9 33 28

   * - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. Gain at code 16. The plan's own floors (Rd 100-125 ohm, k 0.8, a 0.9, eta 0.87,
       N gm 75 mS) gave 11.0-12.0 dB at tt, and 8.5-9.5 dB at ss_hot extracted after 1.5 dB
       for Rb's spread and 1 dB for extraction (limit 10 dB).
     - Serious
     - Rd = 100 ohm, k >= 0.9, a >= 0.95, N gm >= 85 mS and the rfin loss counted, for
       13.4 dB at tt. CS 24/0.15 at 1 mA (7.4 mS), cascode 32/0.15, Cc 206 fF.
     - Steps bench, row gain at every corner (S1): 14.51 dB at tt, 14.99 dB at ss_hot,
       12.97 dB at ff_hot (worst). Extracted (S3): 13.82 dB at tt, 12.37 dB at ff_hot
       (worst), above the 12 dB budget for the extraction.
   * - R2. Headroom at ss_cold, +4 dBm out. At Rd = 125 ohm the 0.85 V swing and the stack
       need more than 1.62 V, and a two-diode vcas puts x_k one Vgs up, about 0.1 V higher at
       ss_cold.
     - Serious
     - Rd = 100 ohm (0.75 V swing). erdix_casbias makes vcas = Vgs(cascode replica) +
       Vds(triode CS replica), so x_k follows the CS overdrive. x_k is 0.33 V at ss_cold,
       below the planned 0.40-0.45 V, because raising it lifts the hot corners past 0.5 V.
     - Compression bench at ss_cold, row compression and figure xk_v (S1): +3.59 dBm at
       ss_cold and +3.82 dBm at tt (budgets +3.3 dBm and +3.7 dBm).
   * - R3. Constant-gm current at ss_cold. I ~ 1/(mu Rb^2) falls to 0.6-0.7 of tt, so the
       planned 10-14 mA became 6-8.5 mA, below the 7.5 mA peak RF current.
     - Serious
     - Core current >= 9.5 mA at ss_cold and 15-17 mA at tt. The beta multiplier's M1 runs
       in weak to moderate inversion, so the current moves less with mobility.
     - Rows ``core_current_*`` of the steps, sparam, compression and idle benches at every
       corner (S1): 16.3 mA at tt, 11.7 mA at ss_cold, 24.4 mA at ff_hot (window 9.5-28 mA).
   * - R4. Bias start-up and stability unproven. A dead beta multiplier passes the supply
       power row, a zero-current operating point passes K, delta and S11, and ``.sp`` gives
       finite S-parameters for an unstable bias loop.
     - Serious
     - DC start-up in erdix_cgm. The idle bench ramps VDD in 10 ns and 10 us, kicks the loop
       with 20 uA and releases a forced zero-current state at constant VDD. A log with
       "Transient op finished" fails its bench.
     - Rows core_current_idle, idle_restart, idle_ramps_agree, idle_flatness,
       bias_loop_settling and idle_kick_moves at every corner, and fault no_startup in the
       faults check (S1): every row met (restart 11.7-24.3 mA, kick settling 105-144 ns,
       flatness <= 0.08 %), fault caught.
   * - R5. Stale measures. A failed code keeps the previous code's figure, so a step reads
       0 dB, K repeats, or a failed G sets the drive to +4 dBm and the row passes.
     - Serious
     - Steps and sparam stop when a code repeats the previous code's figures. Compression
       stops when G lies outside 5-25 dB and prints the G and drive it used.
     - Fault unit_open (unit 7 disconnected), row step_error (S1): 1.16 dB at tt with the
       fault, 0.057 dB without, caught. On the drawn core the fault is half_open (T2).
   * - R6. Supply power after the VDD ramp. The fixture's DC block charges through the choke
       and the 50 ohm load, so about 30 mA still flows and pdc reads about 80 mW.
     - Serious
     - 0 V sense sources at the IP's vdd and rfout pins, pdc = VDD x (I(vdd) + I(rfout))
       from the transient.
     - Idle bench at tt, row supply_power (S1): 29.9 mW after the 10 ns ramp, 29.95 mW after
       the 10 us ramp (limit 42 mW).
   * - R7. CI time. 320 core-minutes against a 2-core machine's 120 min, and up to 62 min a
       corner for the model's transients.
     - Serious
     - At most 150 core-minutes in all and one ngspice thread a run (steps about 2 s a run,
       sparam 3 s, compression 11 s, idle 10 s). The model runs one ngspice process a code
       with a staircase drive.
     - S1 timed, wall and CPU: 1 min 40 s wall, 10.8 CPU-minutes (budget 150
       core-minutes). S3 (``.ci/run`` on a clean clone, 8 cores, array extracted): 11 min 56 s
       wall, 69.7 CPU-minutes, so about 35 min on a 2-core machine.
   * - m1. Stress figure. The waveform RMS of v(rfout) - v(vcas) reads about 50 mV below the
       specification's formula because of the choke's I*R drop.
     - Minor
     - The compression bench prints the larger of the two.
     - Compression bench, row on vdg_rms_v at every corner (S1): 0.73 V at tt, 0.96 V at
       ff_cold (limit 1.8 V).
   * - m2. S11 at ss_hot extracted. res_generic_po is +15 % at the high corner and +7 % at
       110 C, so a 50-55 ohm termination becomes 60-66 ohm and S11 about -9 dB at 2.1 GHz.
     - Minor
     - Termination centred at about 47 ohm at 27 C, rfin at most 0.75 pF all-in.
     - Sparam bench, row s11_max_db at every corner (S1): -13.9 dB at tt, -12.8 dB at ss_hot
       (limit -8 dB). Extracted (S3): -11.6 dB at tt, -11.1 dB at ff_cold (worst), within the
       -10 dB budget. The extracted rfin carries 129 fF of shunt wiring.
   * - m3. Model sweep. A sweep of both codes up to code 16's drive + 6 dB misses code 8's
       compression and the signal's peaks, and a 2 dB grid reads the 1 dB point about
       0.2 dB off.
     - Minor
     - Each code is swept about its own drive D(N): 2 dB levels from D - 20 dB, 1 dB levels
       from D - 10 dB, with the top set above the signal's peak (see T5).
     - Model bench (M3): the 1 dB point is read between 1 dB levels at every corner, +7.26 to
       +9.69 dBm for code 16 and +2.91 to +7.11 dBm for code 8.
   * - m4. Off gates at code 8. The 6 dB higher drive swings the off gates about 0.5 V at
       signal peaks, so off units conduct and AM/AM expands.
     - Minor
     - None in the circuit, because a stronger pull-down costs S11 at low codes. The model
       bench reports the off-gate peak at code 8 (offgate_peak_8cells_v).
     - Model bench (M3): an off gate peaks at 0.18-0.29 V at the code-8 ACLR1 point, and
       stretch row aclr1_8cells reads -42.6 to -43.8 dBc at every corner.
   * - H1. Headroom hot with low Rb at 1.62 V. The budget covered ss_cold only, and no corner
       joined low Rb, 110 C and 1.62 V, where the constant-gm current and the CS overdrive
       rise.
     - Serious
     - Project corner tt_hot_lowres (tt devices, low res and cap, 110 C, 1.62 V) and row
       compression_hot_lowvdd (ff_hot at 1.62 V). No change to the circuit was needed.
     - Compression bench at both conditions (S1): core current 24.3 mA, x_k 0.47 V and
       0.45 V, Pout +3.80 dBm and +3.76 dBm (limit +3 dBm).
   * - H2. Capacitive start-up hiding a dead start-up branch. Both ramps and the kick act on
       a bias that may have started by coupling alone.
     - Serious
     - The idle bench holds u at 0 V and q at VDD for 0.5 us at constant VDD, then releases
       them. Row idle_restart at every corner and fault no_startup.
     - Idle bench, row idle_restart (S1): 11.7-24.3 mA at every corner. With the start-up
       removed the restart stays at 0.018 mA at ff_hot, and at tt and ss_hot the bias never
       starts and the run ends in an error. Faults check caught no_startup in S1. Since the idle
       bench prints a dead bias as figures, the fault misses idle_restart at all six corners
       (0.9 nA to 0.019 mA) and is caught in S3.
   * - T1. Probes inside the drawn array. Extracted names are rewritten only where the deck
       itself instantiates the drawn cell, so a probe through the fixture (``xfix.xdut``)
       voids compression, stress, peak Vds and core current at every corner.
     - Serious
     - Benches that probe inside the array write the IP's four block instances at the
       deck's top level.
     - Compression bench on the extracted array (S3): every corner gives its figures
       through ``xarr.xu0_xa_x``; Pout +3.61 dBm at ss_cold (worst), stress 0.96 V at
       ff_cold.
   * - T2. Circuit fault on a drawn cell. A drawn cell is simulated from its layout, so
       unit_open patched into the array's SPICE file changes nothing and the faults check
       fails.
     - Serious
     - unit_open becomes the layout fault, a patch to the layout script rebuilt by
       ``make layout``. Circuit faults go into blocks that stay schematic.
     - Fault half_open, a patch to ``layout/erdix_array.tcl`` that leaves unit 7's half b off
       rfout, rebuilt by ``make layout``: row step_error reads 0.59-0.62 dB at all six corners
       (limit 0.5 dB), caught in the faults check (S3). The model's circuit fault
       mirror_slip is a patch to erdix_cgm, which stays schematic: aclr1 reads -29.9 to
       -32.3 dBc at tt, ss_cold, ss_hot and ff_cold (limit -33 dBc) in its run of F2,
       ``signoff run signoff/erdix.toml --only faults`` of 2026-12-20, stopped once that run
       had ended. Six slips in erdix_casbias were not caught and are recorded in
       ``doc/failures.md``, section 3.3. With the second band the faults check judges
       mirror_slip on aclr1_900, the model bench at 0.9 GHz (-30.7 dBc at tt, -29.5 dBc at
       ss_hot in one-off runs of the patched copy, limit -33 dBc).
   * - T3. Crossings in signoff/. CI runs every configuration there whole, so 18 crossing
       corners beside the 6 of the sign-off exceed 400 core-minutes and end in SIGNOFF FAIL by
       design.
     - Serious
     - The crossings live in ``crossings/erdix.toml``, outside signoff/, and are run by
       ``make crossings``.
     - ``make crossings`` (22 min wall with three processes, run X2 in doc/crossings.md),
       outside CI; the CI run S3 takes 11 min 56 s wall and 69.7 CPU-minutes. On the
       repaired core ``make crossings`` (X4) takes 22 min wall and 62 CPU-minutes, and the
       spec rows of ``signoff/erdix.toml`` (R1) 12 min wall and 81 CPU-minutes.
   * - T4. Meaning of compression in the ACLR and EVM rows. The compression row's drive and
       the output 1 dB point lie up to 4 dB apart, about 8 dB of third-order ACLR.
     - Serious
     - The output 1 dB point of that corner and code, read from the sweep and printed as
       op1db_dbm and op1db_8cells_dbm. ACLR1 is taken at 6 dB and EVM at 3 dB below it.
     - Model bench (M3): op1db_dbm +9.12 dBm at tt against +3.83 dBm at the compression drive;
       aclr1 -42.9 to -45.3 dBc and evm 2.44-2.94 % at every corner.
   * - T5. Sweep top below the signal's peaks. With a PAPR of 9.7 dB the envelope reaches
       about D + 11 dB at tt, above a fixed D + 8 dB top, and the bench's exit voids the
       binding rows too.
     - Serious
     - A coarse first pass sets the top 2 dB above the peak at the EVM level, the test signal
       is the NB-IoT SC-FDMA uplink (PAPR about 6 dB), and a range miss voids only its own
       figure.
     - Model bench (M3): signal_papr_db 6.58 dB, sweep tops D + 11 to D + 12 dB for code 16
       and D + 7 to D + 10 dB for code 8; every figure printed at every corner. A sweep file
       whose top is too low leaves evm_pct out with its reason (pytest case
       ``sweep_low_top.csv``).
   * - L1. Unit centroids in the drawn core. A unit off the array centre takes a share of
       current that follows the process gradient, and the untrimmed step rows rest on equal
       units.
     - Serious
     - Each unit is two half-cells placed point-symmetric about the array centre, so every
       unit's centroid, and that of every code, is the centre.
     - The centroid printout of ``make layout``: every unit's two halves at (x, y) and
       (94.755 - x, 110.3 - y) um, centroid 0.000 um from the centre (47.378, 55.150) um; the
       script stops on any other. Step error over 150 mismatch samples, extracted (S3):
       0.161 dB (limit 0.5 dB); 0.135 dB on the repaired core (R1).
   * - L2. Crossings of the specification's ranges (slow and cold, fast and hot at low
       supply, passives against transistors), outside the five corners.
     - Serious
     - Each block's shortest bench is run there once, outside CI. A block that fails is
       mended and kept as a row, or listed.
     - ``make crossings`` on the extracted array (run X2 of 2026-12-20, doc/crossings.md):
       every row met at all 18 crossings. Worst cases gain 11.89 dB (ff_hot_1v62), Pout
       +3.58 dBm (ff_cold_highres_1v62), S11 -10.96 dB (ff_cold_1v62), stress 1.03 V
       (ff_cold_highres). No block was mended and no corner added. Rerun on the repaired core
       (X4): every row met at all 18 crossings, gain 12.09 dB (ff_hot_1v62), Pout +3.60 dBm
       (ff_cold_highres_1v62), S11 -10.51 dB (ff_cold_1v62), stress at full swing 1.62 V
       (ff_cold), pin spread 0.050 dB; 30 mismatch samples at ff_hot_1v62 (X5) give a
       largest step error of 0.143 dB.
   * - D1. Stress and peak Vds taken 5 dB below full swing. The compression bench measured
       them at the compression drive D (+3.8 dBm out), while the envelope's peaks at the
       model's points reach well above the 1 dB point. At ff_cold, D + 10 dB gave 3.11 V peak
       Vds and 1.49 V RMS drain-gate against the datasheet's 2.22 V "at full swing".
     - Serious
     - The compression bench drives code 16 a second time at D + 14 dB, and vdg_rms_v and
       vds_peak_v are the larger over the two drives. Project row evm_peak (the model's EVM
       envelope peak at most D + 12 dB) keeps the full swing 2 dB above every peak. The
       datasheet and README state the peak Vds and that its lifetime effect on a 1.8 V device
       is not assessed.
     - Compression bench (R1): stress at full swing 1.38 V at tt and 1.62 V at ff_cold (limit
       1.8 V), peak Vds 2.39-3.28 V; evm_peak 8.4-10.8 dB. No circuit change was needed.
   * - D2. vcas not an RF ground inside the drawn core. The 4.6 pF decoupling sat outside the
       core behind about 45 ohm of 0.5 um metal2 and 0.4 um metal3, and every gate finger was
       contacted at one end (about 1.3-1.9 kohm lumped a finger). An RC extraction gave
       13.26 dB against 13.82 dB at tt.
     - Serious
     - Eight MIMs (5.7 pF) drawn at both ends of the four rows, row lines 1.0 um wide, the
       casbias share cut to 1.0 pF. Both fingers of every CS and cascode strapped in poly at
       both ends, each strap contacted beside the device. Estimates from the kit's sheet
       resistances in ``doc/design.md``, section 8.3: bank 14.6 ohm with about 0.15 ohm of
       wiring (budget 20 ohm), CS half 155 ohm and cascode half 180 ohm of gate (640 and
       750 ohm before). Cc grew to 116 fF for the straps' wiring.
     - DRC and LVS clean (S4). RC check outside the flow (section 8.5): the CS gate nets cost
       0.09 dB against 0.25 dB before. Gain at tt 13.94 dB against 13.82 dB before (R1), the
       array's transconductance 86.5 mS at ff_hot (S4). S11 at tt -11.00 dB against
       -11.58 dB before, from the added rfin capacitance.
   * - D3. The replica's current ran along the rail that the units read. ibias entered at the
       vbias pin and ran about 65 ohm to the replica, 16 mV at tt, and both halves of a unit
       share one switch on that rail, so the common centroid did not cancel it. Only
       en0..en(N-1) had ever been run.
     - Serious
     - ibias reaches the replica's drain on its own wire from the top edge; the switch strip's
       rail leaves from the replica's gate (Kelvin). The steps bench runs code 8 from four pin
       sets, and project row code8_pin_spread holds the spread within 0.1 dB.
     - Steps bench (R1): spread 0.034-0.045 dB at every corner, which the schematic does not
       show, so it is the drawn wiring's. RC check (section 8.5): the s nodes of units 0, 7, 8
       and 15 agree within 0.1 mV, against 3.4 mV before.
   * - M1. The agreement row tests the linear region only. At D - 6 dB the stage is 0.03-0.08 dB
       compressed, so a model with nothing but the AC gain passes.
     - Serious
     - The sweep level of code 16 nearest its 1 dB point is held out of the fit as well and
       printed as agreement_op1db_db, project row model_agreement_op1db (<= 0.5 dB). The
       sweep reader fails on a file whose marked level is missing, doubled or misplaced.
     - Model bench (R1): 0.000-0.022 dB at every corner; pytest cases ``sweep_no_op1db.csv``,
       ``sweep_two_op1db.csv``, ``sweep_op1db_misplaced.csv`` and ``sweep_op1db_code8.csv``.
   * - M2. EVM hides the test signal's own floor. Against the ideal QPSK points the undistorted
       signal is about 5.4 % off, from its shaping filter's intersymbol interference.
     - Serious
     - EVM stays against the undistorted signal (finding P4). The floor is printed as
       signal_evm_pct, a reported row, and the datasheet states it beside the EVM row.
     - Model bench (R1): signal_evm_pct 5.43 % at every corner, EVM 2.50-3.00 %.
   * - Minor, fourth review. OP1dB was referenced to the lowest sweep point; a comment claimed
       tone leakage below -110 dBc where the Welch floor sets -106.5 dBc; the area row left
       out the undrawn bias blocks without saying so.
     - Minor
     - OP1dB against the ``.ac`` gain; the comment states the window's floor, and the leakage
       test puts a tone between two bins (-100 dBc bound); the project's area row is named
       array_area. The coarse pass's low reading of the 1 dB point, met on the way, now adds
       1 dB to the sweep top and the project row sweep_margin holds the top 2 dB above the EVM
       peak.
     - Model bench (R1): OP1dB +9.25 dBm at tt, sweep_margin 2.33-3.56 dB; pytest case
       ``sweep_ac_step.csv``; S4 prints array_area 24,451 um2.
   * - P1. Wake-up overshoot from the planned off state. With vbias and vcas both held at vss,
       ibias lifts vbias in about 25 ns while icas lifts vcas in 130-250 ns, so the replica's
       cascode is starved and the core current peaked at 2.09 x final at tt and 2.69 x at
       ff_cold. The same happened after a 10 ns VDD ramp with pd low.
     - Serious
     - In power-down vcas is pulled to vdd and the casbias stack cut. A vcas interlock in
       erdix_cgm (a copy of one stack finger on icas) holds vbias at vss until vcas is within
       about 0.1 V of its level, for the ramp and the wake-up alike. The tone through the
       wake-up then showed a second cause, the loop's own overshoot from a strong start-up
       injector and a slow vcas (gain 0.90 dB above final at ff_cold): the injector is
       weakened to 0.42/2 and icas and the stack run at three unit currents
       (``doc/failures.md``, entries 5.1 and 5.2).
     - Powerdown bench (R2): overshoot after release at most 1.0004 x, after a 10 ns ramp
       at most 1.0001 x (limit 1.2 x), wake 224-423 ns. Wake_gain bench (R2): gain at the
       wake time within 0.029 dB of final, at most 0.028 dB above it.
   * - P2. Cascode stress in power-down above 1.8 V. With vcas at vss and rfout at vdd through
       the choke, every cascode held 1.975 V drain-gate at ff_hot, in the state the chip
       spends most of its life in.
     - Serious
     - The P1 fix: vcas at vdd in power-down, so the cascode holds about 0 V and the CS
       drain-gate vcas less a threshold. Project row pd_stress at every corner over the
       cascodes and the eight CS halves of units 0, 7, 8 and 15; the replica's gate-drain
       voltage (vdd) is reported.
     - Powerdown bench (R2): CS drain-gate 1.09-1.68 V (ff_hot), cascode -0.12 to -0.10 V,
       replica 1.62-1.98 V (reported). Crossings (X6): the table of ``doc/crossings.md``.
   * - P3. A power-down bench with RF would not fit CI. A tone over the 3 us wake window costs
       at least 7.8 CPU-minutes a corner, and with the faults check's reruns at six corners
       at least 140 CPU-minutes.
     - Serious
     - The locked rows, overshoot, stress, mode changes and the fault come from the powerdown
       bench without RF (three transients on a 1 ns grid). The gain during wake-up is the
       separate wake_gain bench, whose tone stops 1.2 us after release, with the final gain
       from ``.ac``; no fault reruns it.
     - R2: powerdown about 1.3 CPU-minutes a corner, wake_gain about 6-7. CI's wall and CPU
       time are measured at every landing.
   * - P4. A receiver-based EVM reference cannot meet its own check. The test signal's
       shaping filter spans about four symbols against the cyclic prefix, so after CP removal
       and per-subcarrier equalisation it is 5.31 % from the ideal QPSK points.
     - Serious
     - EVM stays against the undistorted shaped signal; its own distance from the ideal
       points is printed as signal_evm_pct and stated in the datasheet (finding M2).
     - Model bench (R2): signal_evm_pct 5.43 % at every corner, EVM 2.46-3.02 %.
   * - B1. Two Erdix on one modulator output fail their rows. In the plan's dual-band radio the
       idle die is in power-down, which keeps its 47 ohm termination, so on a shared input the
       review measured the active die's gain and S11 at 8.69 dB and -7.58 dB (0.9 GHz die,
       ff_hot) and 9.94 dB and -5.90 dB (1.9 GHz die, ff_cold); with the idle termination
       removed, its input capacitance still left S11 at -7.64 dB (ss_hot).
     - Serious
     - The two inputs are never joined: each die has its own 50 ohm modulator output, or sits
       behind a switch that isolates it when off. The datasheet's application note (section
       6.6) states this with the review's figures, and the one-die alternative (cascode
       steering) with its real saving and cost. Every row of each band is run on the die alone,
       as the radio connects it. The shared-input case itself was not rerun here.
     - Datasheet section 6.6. 900 MHz rows (R3): the ten locked rows met at every corner on
       the extracted array, gain 12.81 dB worst (ff_hot), S11 -14.24 dB worst (ff_cold);
       crossings (X8): the 900 MHz steps and sparam benches at all 18 crossings.
   * - Budgets of the 900 MHz review (not faults). A second set of mismatch runs at 0.9 GHz
       would cost 30-40 CPU-minutes; the model at 0.9 GHz fits only with code 16 alone; a
       100 ohm choke drops 80 mV at 16 mA.
     - Minor
     - The step rows' mismatch samples stay at 1.9 GHz; model_900 sweeps code 16 alone; the
       900 MHz choke keeps the 1.9 GHz choke's 71.6 ohm (57 mV at 16 mA). The 900 MHz benches
       cost about 27 CPU-minutes against the plan's 25, and the faults check judges
       mirror_slip on aclr1_900, which saves about as much (``doc/design.md``, section 11.4).
     - R3: model_900 about 1.9 CPU-minutes a corner; CI's wall and CPU time are measured at
       every landing.
   * - V1. The pin-spread row could not see the fault it guards. Its four pin sets held every
       column pair twice, so ibias moved back to the rail's far end would read the same
       0.04 dB, and a capacitance-only extraction carries no DC drop along the rail anyway.
     - Serious
     - The code-8 pin sets are split by switch position: the switch strip's left half against
       its right half, the outer column pairs against the inner. The row's text says what a
       capacitance-only extraction can see. The rail's DC drop is checked on an RC extraction
       outside the flow by ``make rc``, which prints the largest offset of any s node from the
       replica's gate.
     - Steps benches (R5): code-8 spread at most 0.002 dB at 1.9 GHz and 0.005 dB at 0.9 GHz
       (limit 0.1 dB). RC check (RC1): every s node within 0.1 uV of the replica's gate.
   * - V2. No absolute-maximum input. The stress row rested on a drive that nothing bounded; at
       D + 23 dB the thin cascode's RMS stress reached 1.78 V at ff_cold and still rose.
     - Serious
     - An absolute-maximum ratings table in the datasheet (section 3.1): +8 dBm of available
       RF input, the supply and the pin voltages, each with its reason. The compression
       bench's full swing is the larger of D + 14 dB and that rated input, which is the
       larger at every corner, so the locked stress row is judged at the rated input.
     - Compression benches (R5): full swing +8 dBm at every corner, RMS stress 1.55 V at most
       (ff_cold, both bands; limit 1.8 V).
   * - V3. Into a mismatched load the stress row failed at full swing: 1.84 V at 1.9 GHz and
       1.835 V at 0.9 GHz into 3:1 at ff_cold, with the drain swinging from about 0 V to twice
       the supply on a thin-oxide cascode.
     - Serious
     - The thick-oxide cascode (V4) and a bench of code 16 at the rated input into 3:1 at eight
       phases, both bands, whose project rows judge the instantaneous voltages on named pairs
       against the kit's model ranges (finding E4). Its rows run at tt, ff_cold and ff_hot in
       the sign-off and the other corners in ``make vswr``. The locked RMS row keeps its own
       case, 50 ohm at the rated input.
     - vswr benches (R5, VS1): thin CS peaks at most 1.66 V (ss_hot, 0.9 GHz; limit 1.95 V),
       thick cascode gate-drain 3.14 V and drain-source 3.97 V (ff_cold, 1.9 GHz; limits 5.0 V
       and 10.5 V), output power spread 2.2-3.6 dB over the phases.
   * - V4. Peak voltages on the thin-oxide cascode: 3.45 V drain-source and 2.84 V drain-gate at
       full swing on the schematic, against a 1.95 V model range.
     - Serious
     - Every copy of the cascode is the thick-oxide nfet_g5v0d10v5 at L = 0.5 um: 48 um a
       half-cell in two 24 um fingers, the replica 32 um, the casbias stack's diode and the
       interlock's copy. Cc grew to 163 fF and every half-cell carries its own vcas MIM, so
       the gain rose rather than fell; the boards' Cp was derived again from the IP's measured
       capacitance at rfout (bench rfout_cap).
     - R5: every locked and project row met at every corner, both bands, with the array drawn
       and extracted; gain 13.18 dB worst at 1.9 GHz (ff_hot), peak cascode drain-source
       voltage 3.37 V at the rated input into 50 ohm (ff_cold).
   * - E1. At 1.62 V the thick cascode leaves the icas source no room: vcas must sit 1.45-1.6 V,
       and erdix_cgm's uncascoded M6 keeps 0.09-0.18 V of Vds, out of saturation.
     - Serious
     - M6's Vdsat is the PMOS mirror's (0.17-0.35 V), so a wider or longer M6 could not help
       (``doc/failures.md``, entry 6.1). icas now enters the casbias stack between its diode
       and its triode CS replica, at 0.24-0.49 V, and a new mirror device M8 in triode feeds
       the diode (ishift); its current falls as vcas nears vdd, which keeps vcas below the
       rail. Project rows at every corner and at ff_hot with 1.62 V: M6's Vds above its
       Vdsat, and x_k above the CS's Vdsat over the RF cycle at the compression drive.
     - Compression benches (R5): M6 0.80-1.50 V above its Vdsat; x_k at least 0.056 V above
       the CS's Vdsat (tt_hot_lowres); output at the compression drive +3.53 dBm or more at
       the four 1.62 V corners in both bands. Crossings (X9): M6 at least 0.72 V and x_k at
       least 0.052 V at all 18 crossings.
   * - E2. Compression at the 1.62 V corners rests on the cascode's width: 16 and 24 um a half
       fail, 32 um fails at tt_hot_lowres.
     - Serious
     - 48 um a half-cell. The margin at every 1.62 V corner, both bands, is stated in
       ``doc/design.md``, section 12.3.
     - Compression benches (R5): +3.54, +3.57, +3.59 and +3.66 dBm at 1.9 GHz and +3.53,
       +3.59, +3.60 and +3.67 dBm at 0.9 GHz at ss_cold, ss_hot, tt_hot_lowres and ff_hot with
       1.62 V (limit +3 dBm).
   * - E3. Two copies of the cascode would stay thin: the replica's cascode and the interlock's
       copy of the stack. A thin replica puts its x 0.15-0.18 V above the units'.
     - Serious
     - Both are thick. The replica's cascode runs at 3/4 of the units' density (32 um in two
       16 um fingers), because its drain is vbias and it has only 0.3-0.5 V of Vds; one unit
       finger put its x 16-57 mV below the units' (``doc/failures.md``, entry 6.2). A project
       row holds the replica's x within 20 mV of a unit's at every corner.
     - Compression benches (R5): at most 14.9 mV (tt_hot_lowres); crossings (X9): at most
       15.0 mV (ss_hot_lowres).
   * - E4. A thin-oxide limit of 1.95 V fails by DC at 1.98 V: every select switch, inverter
       and pd gate holds the supply across its oxide.
     - Minor
     - The peak rule judges the RF excursion on named, labelled pairs (the CS's g-x, g-vss and
       x-vss; the cascode's gate-drain, gate-source and drain-source) against the model ranges;
       static CMOS is judged against the specification's 1.98 V, and Cc, a MIM rated to 5 V,
       is left out.
     - vswr benches (R5): the rows and their texts; datasheet, section 3.1.
   * - E5. The 3:1 bench's time: 16 settled transients a corner.
     - Minor
     - All phases at tt, ff_cold and ff_hot in the sign-off, the other corners in ``make vswr``,
       whose results are recorded. Settling at T/16 with T/64 in the window only cost as much as
       T/64 throughout, because ngspice cuts its step after every forced corner
       (``doc/failures.md``, entry 6.7), so the bench runs T/64 throughout with 32 ns of
       settling and a 12-period window. The cascode is drawn in two wide fingers a half-cell.
     - R5: vswr 329 CPU-s and vswr_900 191 CPU-s a corner; CI's wall and CPU time are
       measured at every landing (``doc/design.md``, section 12.7).

