* ------------------------------------------------------------------------------------------
* wake_gain.sp  Erdix tone gain while waking from power-down
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* Code 16. The source amplitude and the pd waveform are set in .control for each transient.
Vs      src   0     dc 0 ac 1 sin(0 0.02 1.9e9 0 0 0)
Rs      src   rfin  50
Rl      out   0     50
Vsup    vsup  0     {vdd}
Vens    ensrc vsup  0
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
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
setplot const

* period, grid and times
* A T/16 grid reads the settled tone gain 0.017 dB above .ac at tt, T/32 0.006 dB.
let f0    = 1.9e9
let tp    = 1/f0
let npp   = 16
let dt    = tp/npp
let trel  = 30e-9
let tend  = trel + 1.2e-6
let tpu   = 80e-9
let tdrv  = tpu + 150e-9

* tone
* -30 dBm available: linear, and far below the compression drive
let ptone = -30
let vtone = sqrt(8*50*1e-3*10^(ptone/10))

* plot file
* 5 ns is 9.5 periods, a whole number of grid steps.
let nfile = floor(5e-9/dt + 0.5)

* results
* Made here in const with values that fail the checks below, so a failed analysis leaves them so.
let icore = -1
let gss   = -1000
let wake  = 10000
let gerr  = 1000
let grise = 1000
let goff  = 1000
let tpd   = 0
let gend  = -1000
let iend  = -1
let pon   = -1000
let poff  = 1000
let drop  = -1000

* operating point, pd low, no drive
op
let const.icore = 1000*i(v.xfix.vsrf)
setplot const
if not (icore > 0.1)
  echo "wake_gain: core current $&icore mA with pd low: the bias is dead"
  quit 1
end

* small-signal gain
ac lin 1 1.9e9 1.9e9
let const.gss = db(2*mag(v(out)))
setplot const
if not ((gss ge 5) and (gss le 25))
  echo "wake_gain: small-signal gain $&gss dB lies outside 5-25 dB: no valid drive"
  quit 1
end

* ------------------------------------------------------------------------------------------
* Wake-up under a small tone
* ------------------------------------------------------------------------------------------
* The operating point is solved with pd high, so the driver starts settled off; pd falls
* at trel.
save v(out) v(src) v(pd) i(v.xfix.vsrf)
let trel1 = trel + 1e-9
alter @vpd[pwl] = [ 0 $&vsupc $&trel $&vsupc $&trel1 0 ]
let vsinamp = 0
alter @vs[sin] = [ 0 $&vtone 1.9e9 0 0 0 ]
let vsinamp = @vs[sin][1]
if not (abs(vsinamp - vtone) < 1e-4*vtone)
  echo "wake_gain: the tone amplitude reads $&vsinamp V, not $&vtone V"
  quit 1
end

* transient
* Started from const, so a transient that makes no plot leaves const current.
tran $&dt $&tend 0 $&dt
set tplot = $curplot
strcmp sameplot $tplot const
if $sameplot = 0
  echo "wake_gain: wake-up: the transient made no plot"
  quit 1
end
let tlast = time[length(time)-1]
if not (tlast ge tend*0.9999)
  echo "wake_gain: wake-up: transient stopped at $&tlast s, before $&tend s"
  quit 1
end
linearize
set lplot = $curplot
strcmp sameplot $lplot $tplot
if $sameplot = 0
  echo "wake_gain: wake-up: linearize made no plot"
  quit 1
end
let dtgrid = time[1] - time[0]
if not (abs(dtgrid - dt) < 1e-3*dt)
  echo "wake_gain: wake-up: grid step $&dtgrid s differs from T/$&npp"
  quit 1
end

* tone and core current by a sliding window of one period
* Running integrals, differenced one period apart. The source is read through the same grid,
* so the grid's interpolation loss falls out of the gain. The core current carries the tone
* too, so it is averaged over the same window.
let nl  = length(time)
let nw  = npp
let ph  = 2*pi*f0*time
let ioc = integ(v(out)*cos(ph))
let ios = integ(v(out)*sin(ph))
let isc = integ(v(src)*cos(ph))
let iss = integ(v(src)*sin(ph))
let iic = integ(i(v.xfix.vsrf))
let woc = ioc[nw,nl-1] - ioc[0,nl-1-nw]
let wos = ios[nw,nl-1] - ios[0,nl-1-nw]
let wsc = isc[nw,nl-1] - isc[0,nl-1-nw]
let wss = iss[nw,nl-1] - iss[0,nl-1-nw]
let gw  = db(2*sqrt(woc^2 + wos^2)/sqrt(wsc^2 + wss^2))
let ict = 1000*(iic[nw,nl-1] - iic[0,nl-1-nw])/tp
let tc  = time[nw/2,nl-1-nw/2]
let vpc = v(pd)[nw/2,nl-1-nw/2]
let nc  = length(tc)
let idx = vector(nc)

* release
* pd crosses vdd/2 at the first window centre below it.
let dn   = (vpc lt vsupc/2)*(tc ge trel)
let kpd  = vecmin(idx + 1e9*(1 - dn))
if kpd ge nc
  echo "wake_gain: wake-up: pd never fell through vdd/2"
  quit 1
end
let tpd  = tc[kpd]

* wake time
* The last window centre outside 1 % of the on-state current from .op ends the wake.
let away = (abs(ict/const.icore - 1) gt 0.01)*(idx ge kpd)
let kw   = vecmax((idx + 1)*away)
if kw lt kpd
  let kw = kpd
end
if kw lt nc - 1
  let const.wake = 1e9*(tc[kw] - tpd)
  let const.gerr = abs(gw[kw] - const.gss)
end
let const.tpd = tpd

* gain rise and off-state gain
let after  = idx ge kpd
let const.grise = vecmax(gw*after - 1000*(1 - after)) - const.gss
let before = (tc ge trel/2)*(tc lt trel)
let const.goff  = vecmax(gw*before - 1000*(1 - before))

* settled end
* The last 10 ns against .ac and .op: the error of the grid and of the settling.
let ntail = floor(10e-9/dt + 0.5)
let const.gend = mean(gw[nc-1-ntail,nc-1]) - const.gss
let const.iend = mean(ict[nc-1-ntail,nc-1])

* plot file
* time after pd crosses vdd/2 (ns), core current (mA) and gain (dB) every 5 ns
let nf       = floor((nc - 1)/nfile) + 1
let time_ns  = vector(nf)
let icore_ma = vector(nf)
let gain_db  = vector(nf)
let m = 0
while m < nf
  let k = m*nfile
  let time_ns[m]  = 1e9*(tc[k] - tpd)
  let icore_ma[m] = ict[k]
  let gain_db[m]  = gw[k]
  let m = m + 1
end
setscale time_ns
wrdata wake_gain_curve icore_ma gain_db
setplot const
destroy $lplot $tplot

* ------------------------------------------------------------------------------------------
* Power-down under the compression drive
* ------------------------------------------------------------------------------------------
* Drive D as in the compression bench. Started from .op with pd low; pd rises at tpu.
* On: 24 periods from 120 periods on (the bias and Cc settled). Off: 100-150 ns after tpu.
let pin  = 4 - gss
let vamp = sqrt(8*50*1e-3*10^(pin/10))
let vsinamp = 0
alter @vs[sin] = [ 0 $&vamp 1.9e9 0 0 0 ]
let vsinamp = @vs[sin][1]
if not (abs(vsinamp - vamp) < 1e-4*vamp)
  echo "wake_gain: the drive amplitude reads $&vsinamp V, not $&vamp V"
  quit 1
end
let tpu1 = tpu + 1e-9
alter @vpd[pwl] = [ 0 0 $&tpu 0 $&tpu1 $&vsupc ]

* transient
tran $&dt $&tdrv 0 $&dt
set tplot = $curplot
strcmp sameplot $tplot const
if $sameplot = 0
  echo "wake_gain: drive: the transient made no plot"
  quit 1
end
let tlast = time[length(time)-1]
if not (tlast ge tdrv*0.9999)
  echo "wake_gain: drive: transient stopped at $&tlast s, before $&tdrv s"
  quit 1
end
linearize
set lplot = $curplot
strcmp sameplot $lplot $tplot
if $sameplot = 0
  echo "wake_gain: drive: linearize made no plot"
  quit 1
end

* fundamental by DFT
* window starts and lengths in grid points, each a whole number of periods
let kon = 120*npp
let non = 24*npp
let koff = floor((tpu + 100e-9)/dt + 0.5)
let noff = floor(50e-9/tp + 0.5)*npp
let nl = length(time)
if not (nl ge koff + noff)
  echo "wake_gain: drive: the uniform grid has $&nl points, fewer than the off window needs"
  quit 1
end
let tw  = time[kon,kon+non-1]
let ph  = 2*pi*f0*tw
let vo  = v(out)[kon,kon+non-1]
let a1  = 2*sqrt(mean(vo*cos(ph))^2 + mean(vo*sin(ph))^2)
let tw  = time[koff,koff+noff-1]
let ph  = 2*pi*f0*tw
let vo  = v(out)[koff,koff+noff-1]
let a2  = 2*sqrt(mean(vo*cos(ph))^2 + mean(vo*sin(ph))^2)
let const.pon  = 10*log10(a1^2/(2*50)/1e-3)
let const.poff = 10*log10(a2^2/(2*50)/1e-3)
setplot const
let drop = pon - poff
destroy $lplot $tplot

* ------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------
let tpdns = 1e9*tpd
echo "wake_gain: tone $&ptone dBm; pd crosses vdd/2 at $&tpdns ns"
echo "wake_gain: gain in power-down $&goff dB; over the last 10 ns $&gend dB from .ac"
echo "wake_gain: core current over the last 10 ns $&iend mA, .op $&icore mA"
echo "wake_gain: drive $&pin dBm: output $&pon dBm with pd low, $&poff dBm with pd high"
echo "wake_gain_err_db = $&gerr"
echo "wake_gain_rise_db = $&grise"
echo "wake_gain_ns = $&wake"
echo "gain_final_db = $&gss"
echo "pd_drive_drop_db = $&drop"
echo "icore_ma = $&icore"
.endc
.end
