* ------------------------------------------------------------------------------------------
* powerdown.sp  Erdix power-down, wake-up and mode changes
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* No drive. The three transients ramp VDD in 10 ns with pd low, high and open.
Vs      src   0     0
Rs      src   rfin  50
Rl      out   0     50
Vsup    vsup  0     pwl(0 0 10n {vdd})
Vens    ensrc 0     pwl(0 0 10n {vdd})
.csparam vsupc = {vdd}

* IP blocks
* Written out at the top level, as in spice/erdix.spice, so that probes inside the drawn array
* reach its extracted nets.
Xterm   rfin  0     erdix_term
Xarr    rfin  rfp   vbias vcas  en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 vdd 0 erdix_array
Xcgm    vbias icas  ishift vcas pd   vdd   0     erdix_cgm
Xcas    icas  ishift vcas pd   vdd   0     erdix_casbias

Xfix    vsup  vdd   rfp   out   erdix_board

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
* Every window is read on a 1 ns grid by index (index = time in ns), so no measure prints.
.control
set num_threads=1
save i(v.xfix.vsvdd) i(v.xfix.vsrf) v(pd) v(rfp) v(vbias) v(vcas)
save v(xarr.xu0.xa.x) v(xarr.xu0.xa.g) v(xarr.xu0.xb.x) v(xarr.xu0.xb.g)
save v(xarr.xu7.xa.x) v(xarr.xu7.xa.g) v(xarr.xu7.xb.x) v(xarr.xu7.xb.g)
save v(xarr.xu8.xa.x) v(xarr.xu8.xa.g) v(xarr.xu8.xb.x) v(xarr.xu8.xb.g)
save v(xarr.xu15.xa.x) v(xarr.xu15.xa.g) v(xarr.xu15.xb.x) v(xarr.xu15.xb.g)
setplot const

* results
* Made here in const with values that fail the rows, so a failed analysis leaves them so.
let ion   = -1
let ovr   = 1000
let tpu   = 0
let toff  = 10000
let ipd   = 1000
let vdgc  = 1000
let vdgs  = 1000
let vgdr  = 1000
let tpd   = 0
let wk1   = 10000
let ifin1 = -1
let ovw1  = 1000
let ipul  = -1
let irp   = 1000
let icrp  = 1000
let icen  = 1000
let ipen  = 1000
let icpk  = 1000
let tpd2  = 0
let wk2   = 10000
let ifin2 = -1
let ovw2  = 1000
let iopen = 1000
let vopen = -1

* ------------------------------------------------------------------------------------------
* Fast ramp with pd low, then power-down, wake-up and a 50 ns pulse
* ------------------------------------------------------------------------------------------
* On 1.5-2.0 us, pd rises at 2.0 us, off 4.0-4.5 us, pd falls at 4.5 us, final 7.5-8.0 us,
* pd high 8.00-8.05 us, on again 9.5-10.0 us.
alter @vpd[pwl] = [ 0 0 2u 0 2.001u $&vsupc 4.5u $&vsupc 4.501u 0 8u 0 8.001u $&vsupc 8.05u $&vsupc 8.051u 0 ]
tran 1n 10u 0 2n
linearize
let ic  = 1000*i(v.xfix.vsrf)
let isu = 1e6*(i(v.xfix.vsvdd) + i(v.xfix.vsrf))
let vp  = v(pd)
let idx = vector(length(ic))

* on state and the ramp's overshoot
let const.ion = mean(ic[1500,2000])
let const.ovr = vecmax(ic[0,2000])/ion

* turn-off
* pd crosses vdd/2 at the first index above it; the current's last index above 1 % of the
* on state ends the turn-off.
let up = (vp gt vsupc/2)*(idx ge 1900)*(idx le 2500)
let const.tpu = vecmin(idx + 100000*(1 - up))
let hi = (ic gt 0.01*ion)*(idx ge 2000)*(idx le 4000)
let const.toff = vecmax((idx + 1)*hi) - tpu

* off state
* CS drain-gate: the largest of eight halves at each point
let const.ipd = mean(isu[4000,4500])
let dgc = v(rfp) - v(vcas)
let d0  = v(xarr.xu0.xa.x) - v(xarr.xu0.xa.g)
let d1  = v(xarr.xu0.xb.x) - v(xarr.xu0.xb.g)
let d2  = v(xarr.xu7.xa.x) - v(xarr.xu7.xa.g)
let d3  = v(xarr.xu7.xb.x) - v(xarr.xu7.xb.g)
let d4  = v(xarr.xu8.xa.x) - v(xarr.xu8.xa.g)
let d5  = v(xarr.xu8.xb.x) - v(xarr.xu8.xb.g)
let d6  = v(xarr.xu15.xa.x) - v(xarr.xu15.xa.g)
let d7  = v(xarr.xu15.xb.x) - v(xarr.xu15.xb.g)
let dgs = d0
let dgs = dgs + (d1 - dgs)*(d1 gt dgs)
let dgs = dgs + (d2 - dgs)*(d2 gt dgs)
let dgs = dgs + (d3 - dgs)*(d3 gt dgs)
let dgs = dgs + (d4 - dgs)*(d4 gt dgs)
let dgs = dgs + (d5 - dgs)*(d5 gt dgs)
let dgs = dgs + (d6 - dgs)*(d6 gt dgs)
let dgs = dgs + (d7 - dgs)*(d7 gt dgs)
let const.vdgc = vecmax(dgc[4000,4500])
let const.vdgs = vecmax(dgs[4000,4500])
let gdr = v(vcas) - v(vbias)
let const.vgdr = vecmax(gdr[4000,4500])

* wake-up
let dn = (vp lt vsupc/2)*(idx ge 4400)*(idx le 5000)
let const.tpd = vecmin(idx + 100000*(1 - dn))
let const.ifin1 = mean(ic[7500,8000])
let away = (abs(ic/ifin1 - 1) gt 0.01)*(idx ge 4500)*(idx le 7500)
let const.wk1 = vecmax((idx + 1)*away) - tpd
let const.ovw1 = vecmax(ic[4500,7500])/ifin1

* 50 ns pulse
let const.ipul = mean(ic[9500,10000])
setplot const

* ------------------------------------------------------------------------------------------
* Fast ramp with pd high, enables changed, then wake-up
* ------------------------------------------------------------------------------------------
* Off 1.5-2.0 us, enables low 2.0-2.5 us, pd falls at 3.0 us, final 6.0-6.5 us.
alter @vpd[pwl] = [ 0 0 10n $&vsupc 3u $&vsupc 3.001u 0 ]
alter @vens[pwl] = [ 0 0 10n $&vsupc 2u $&vsupc 2.001u 0 2.5u 0 2.501u $&vsupc ]
tran 1n 6.5u 0 2n
linearize
let ic  = 1000*i(v.xfix.vsrf)
let isu = 1e6*(i(v.xfix.vsvdd) + i(v.xfix.vsrf))
let vp  = v(pd)
let idx = vector(length(ic))

* off after the ramp
let const.irp = mean(isu[1500,2000])
let const.icrp = 1000*vecmax(ic[200,2000])

* enables changed
* Each figure is the worse of the windows 300-500 ns after the enables fall and rise: the
* core current's shift, and the whole off current.
let icb  = 1000*mean(ic[1500,2000])
let ic1  = abs(1000*mean(ic[2300,2500]) - icb)
let ic2  = abs(1000*mean(ic[2800,3000]) - icb)
let const.icen = ic1 + (ic2 - ic1)*(ic2 gt ic1)
let ip1  = mean(isu[2300,2500])
let ip2  = mean(isu[2800,3000])
let const.ipen = ip1 + (ip2 - ip1)*(ip2 gt ip1)
let const.icpk = 1000*vecmax(abs(ic[2000,3000] - icb/1000))

* wake-up
let dn = (vp lt vsupc/2)*(idx ge 2900)*(idx le 3500)
let const.tpd2 = vecmin(idx + 100000*(1 - dn))
let const.ifin2 = mean(ic[6000,6500])
let away = (abs(ic/ifin2 - 1) gt 0.01)*(idx ge 3000)*(idx le 6000)
let const.wk2 = vecmax((idx + 1)*away) - tpd2
let const.ovw2 = vecmax(ic[3000,6000])/ifin2
setplot const

* ------------------------------------------------------------------------------------------
* Fast ramp with pd open
* ------------------------------------------------------------------------------------------
* The driving gate removed: only the pin's own pull-up sets pd. Off 1.5-2.0 us.
alter @vens[pwl] = [ 0 0 10n $&vsupc ]
alter rpd = 1e12
tran 1n 2u 0 2n
linearize
let isu = 1e6*(i(v.xfix.vsvdd) + i(v.xfix.vsrf))
let const.iopen = mean(isu[1500,2000])
let vp  = v(pd)
let const.vopen = mean(vp[1500,2000])
setplot const

* ------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------
* Each wake-up figure is the worse of the two releases.
let wake = wk1
if wk2 > wake
  let wake = wk2
end
let ifin = ifin1
if ifin2 < ifin
  let ifin = ifin2
end
let ovw = ovw1
if ovw2 > ovw
  let ovw = ovw2
end
let vdg = vdgc
if vdgs > vdg
  let vdg = vdgs
end
let pulse = 100*abs(ipul/ifin1 - 1)

* report
echo "powerdown: on $&ion mA, off $&ipd uA, turn-off $&toff ns"
echo "powerdown: release after on: wake $&wk1 ns, final $&ifin1 mA, overshoot $&ovw1"
echo "powerdown: release after a ramp in power-down: wake $&wk2 ns, final $&ifin2 mA, overshoot $&ovw2"
echo "powerdown: enables changed in power-down: core current peak $&icpk uA"
echo "powerdown: drain-gate in power-down: cascode $&vdgc V, CS $&vdgs V; replica gate above drain $&vgdr V"
echo "ipd_ua = $&ipd"
echo "wake_ns = $&wake"
echo "icore_wake_ma = $&ifin"
echo "overshoot_wake = $&ovw"
echo "overshoot_ramp = $&ovr"
echo "pd_vdg_v = $&vdg"
echo "pd_cascode_vdg_v = $&vdgc"
echo "pd_cs_vdg_v = $&vdgs"
echo "pd_replica_vgd_v = $&vgdr"
echo "turnoff_ns = $&toff"
echo "pulse_icore_pct = $&pulse"
echo "ramp_pd_ua = $&irp"
echo "ramp_pd_icore_ua = $&icrp"
echo "en_pd_icore_ua = $&icen"
echo "en_pd_ua = $&ipen"
echo "pd_open_ua = $&iopen"
echo "pd_open_v = $&vopen"
echo "icore_ma = $&ion"
.endc
.end
