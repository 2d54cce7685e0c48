# Design failures

Each failure met while building Erdix: what failed, its cause, its fix. Figures name the run
that showed them (`signoff sim signoff/erdix.toml BENCH --corner CORNER --samples 0`, schematic).

## Issue 2: first cut at the typical corner

1. **Steps bench: every code gave the same gain.** The enable loop wrote `alter ven{$&k}`;
   ngspice takes no braces there, so no pin moved, and later `$&vsup` was not found once a new
   plot was current (a `let` vector lives in the plot made before it). Cause: control-language
   scoping. Fix: `alter ven$&k dc = $&vsupc` with the supply from `.csparam`, the gains kept in
   a vector made under `setplot const`. The bench's fresh-value check (review R5) is what
   stopped the run ("15 codes repeat the previous code's gain").
2. **No core current (gain -79 dB at every code).** The array's bias port was named `ibias`
   while the replica mirror and the units used an inner net `vbias`: the constant-gm current
   went into a port that nothing else touched. Fix: the array's port is `vbias`, the net the
   replica diode sets and the units' select switches pass.
3. **CS in triode with vcas = 1.1 V (gain 9.7 dB, CS gds 2.0 mS, x_k = 0.21 V, steps at tt).**
   The cascode (W = 24 um at 1.08 mA) needs Vgs of about 0.89 V, so 1.1 V left the CS's drain
   at 0.21 V. Cause: a vcas taken as a plain number, not as Vgs(cascode) + Vdsat(CS) + margin.
   Fix: vcas about 1.3 V (x_k = 0.42 V at tt), made by erdix_casbias as the plan's stack.
4. **Gain 12.9 dB at tt with a 16 um CS (budget 13.4 dB).** At 1 mA a 16 um CS gives 5.7 mS,
   and the CS's own output conductance (0.62 mS) against the cascode's gm takes 7 % of the
   current (a = 0.93). Fix: CS 24 um (7.4 mS at 1 mA, nearer moderate inversion, lower Vdsat),
   cascode 32 um (a up), Cc 10 x 10 um (206 fF, k kept near 0.9): 14.9 dB at tt with ideal
   bias.
5. **Beta multiplier: fatal model error at ss.** M2 as one 4 um, L = 0.15 um device fell in a
   kit bin whose ss parameters are invalid. Fix: separate devices (now four copies of M1).
6. **Bias current moved 29 % over 1.62-1.98 V.** M2's drain followed VDD - Vsg4 and DIBL at
   L = 0.15 um moved the current; M3 and M4 sat at different Vsd. Fix: self-biased NMOS and
   PMOS cascodes (Rc, Rp): 2-3 %.
7. **Regular pfet_01v8 mirror left M2's cascode in triode at 1.62 V.** It needs Vsg of
   1.1-1.25 V at these currents. Fix: pfet_01v8_lvt mirror.
8. **Start-up took 1.3 us at ss_cold.** The injector, with its source on u, acted as a follower
   and its Vgs collapsed as u rose. Fix: it pulls the PMOS gate line to vss instead: about 50 ns.
9. **Core current mismatch sigma 34 % (8-24 mA over 10 samples at tt).** With M1 a copy of the
   CS (L = 0.15 um) at 42 uA, dI/I = 4 Vos/Vov. Fix: M1 16/1 in weak to moderate inversion,
   PMOS 48/2: sigma 5.5 %.
10. **Core current at ff_hot 1.9 x tt with a long M1 in strong inversion.** The current followed
    the long-channel mobility. Fix: the weak-inversion M1 above: 1.5 x tt (24.4 mA).
11. **Start-up sense node at 94 mV in operation.** The sense device's gate on u (0.72 V, weak
    inversion) barely turned it on. Fix: its gate on t (about 0.9 V).
12. **PMOS cascodes up to 0.13 V out of saturation at ff_hot, 1.62 V.** W = 24 um was too
    narrow. Fix: W = 48 um.
13. **x_k spread 0.47-0.87 V with a long-L triode device in erdix_casbias.** It did not track the
    CS. Fix: the triode device at the CS's short L under a narrow cascode replica: 0.33-0.51 V.
14. **Unit gates settled with a 250 ns time constant at ss_cold.** At 1.62 V and -40 C both
    halves of the minimum select transmission gate sat below threshold with vbias at 0.93 V;
    the idle bench's kick took 409 ns to settle. Fix: the PMOS half in LVT (0.42/0.35): 137 ns.
15. **The fixture's sense source counted the DC block's charging current.** Vsrf sat between
    the choke and the node of Cp and the DC block, against review R6 (36 mA right after a 10 us
    ramp). Fix: Vsrf between that node and the IP's rfout pin.
16. **Sparam: an S11 peak between grid points read low.** A dec 100 grid does not land on
    2.1 GHz, where S11 is worst. Fix: a linear 10 MHz grid with both band edges on it.
17. **Benches: a check on a vector that did not exist passed.** `let const.X = ...` creates
    nothing when X is not already in const, and an `if` on a missing vector counts as false.
    Fix: every result is created in const first with a value that fails its check; the
    compression drive is read back from the source after `alter`.
