* erdix_casbias: cascode gate bias vcas of the Erdix array.
* A diode-connected cascode replica Mc over a common-source replica Mt in triode, fed by icas
* (one unit current of erdix_cgm, 41 uA at tt):
*   vcas = Vgs(Mc) + Vds(Mt),   x_k = vcas - Vgs(unit cascode)
* Mt is a short-channel nfet like the CS, with its gate on the diode node, so its Vds follows
* the CS overdrive (mobility, velocity saturation, constant-gm current) and x_k stays 0.22-0.30 V
* above the CS's Vdsat at every corner: 0.33 V at ss_cold, 0.36 V at ff_cold, 0.41 V at tt,
* 0.46 V at ss_hot, 0.51 V at ff_hot (0.45 V there at 1.62 V). A two-diode stack would put x_k
* at one Vgs and add Vth's cold rise. x_k can't also be 0.40 V at ss_cold: a margin that
* follows the overdrive shrinks where mobility is high, and lifting it there would push the hot
* corners past 0.5 V, into the headroom at 1.62 V.
* Rf separates the stack from the decoupled output: no DC flows into the cascode gates, so
* vcas equals the diode node; at RF the MIM holds every cascode gate.
.subckt erdix_casbias icas vcas vdd vss
* Mc: cascode replica, nfet_01v8 at the unit cascode's L = 0.15 um; W = 0.6 um runs it at
* about 2.4 x the unit cascode's current density, which adds a part of the overdrive to x_k.
XMc icas icas n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
* Mt: CS replica in triode (gate at vcas, about 1.3 V), W = 0.42 um, L = 0.18 um: its Vds
* (about 0.23 V at tt) with Mc's extra overdrive sets x_k. Short like the CS, so it tracks the
* CS's overdrive (with L = 1 um the spread of x_k over corners was nearly twice as wide).
XMt n icas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Rf: res_high_po, w = 1 um, l = 6 um, about 2.3 kohm: with the MIM a 15 MHz low-pass on the
* noise of the stack and of the icas mirror; it also makes icas and vcas two nets.
XRf icas vcas vss sky130_fd_pr__res_high_po w=1 l=6
* Cd: cap_mim_m3_1, 48 x 48 um, about 4.6 pF: |Z(vcas)| 16.4 ohm at 1.9 GHz at tt, 17.8 ohm
* at ff_cold (low cap; limit 20 ohm), so the cascode gates are an RF ground.
XCd vcas vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48
.ends erdix_casbias
