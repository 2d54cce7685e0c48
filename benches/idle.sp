* ------------------------------------------------------------------------------------------
* idle.sp  Erdix bias start-up, supply power and loop settling
* ------------------------------------------------------------------------------------------
.include spice/erdix.spice
.include benches/fixture/pa_load.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* Code 16 with no drive: every enable follows the supply.
Vs      src   0     0
Rs      src   rfin  50
Rl      out   0     50
Vsup    vsup  0     pwl(0 0 10n {vdd})
Vens    ensrc vsup  0
.csparam vsupc = {vdd}

Xdut    rfin  rfp   en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ pd vdd 0 erdix
Xfix    vsup  vdd   rfp   out   erdix_board

* Kick
* 20 uA for 20 ns into the beta multiplier's gate line, which moves every bias of the IP.
Ikick   0     xdut.xcgm.u  pulse(0 20u 2.5u 2n 2n 20n 1)

* Forced zero-current state
* Ideal switches hold u at 0 V and q at the supply from 4.0 to 4.5 us; they are part of the
* bench, never of the IP.
Vhold   hc    0     pwl(0 0 4u 0 4.001u 1 4.5u 1 4.501u 0)
Shu     xdut.xcgm.u  0     hc  0  swhold
Shq     xdut.xcgm.q  vsup  hc  0  swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
* Every window is read on a 1 ns grid by index (index = time in ns), so no measure prints.
.control
set num_threads=1
save i(v.xfix.vsvdd) i(v.xfix.vsrf)
setplot const

* results
* Made here in const with values that fail the rows, so a failed analysis leaves them so.
let icf = -1
let pdf = -1
let hif = -1
let lof = -1
let kof = -1
let kef = 1
let ksf = -1
let irs = -1
let ics = -1
let pds = -1
let his = -1
let los = -1
let kos = -1
let kes = 1
let kss = -1

* fast ramp, 10 ns
* Settle 2 us, window 2.0-2.5 us, kick at 2.5 us, hold 4.0-4.5 us, restart window 6.5-7.0 us.
tran 1n 7u 0 2n
linearize
let ic = 1000*i(v.xfix.vsrf)
let ip = 1000*(i(v.xfix.vsvdd) + i(v.xfix.vsrf))
let const.icf = mean(ic[2000,2500])
let const.pdf = mean(ip[2000,2500])
let const.hif = vecmax(ic[2000,2500])
let const.lof = vecmin(ic[2000,2500])
let dk = abs(ic/mean(ic[2300,2500]) - 1)
let const.kof = vecmax(dk[2524,4000])
let const.kef = vecmax(dk[3500,4000])
let dkw = dk[2524,4000]
let idx = vector(length(dkw))
let const.ksf = 2524 + vecmax((idx + 1)*(dkw gt 0.01))
let const.irs = mean(ic[6500,7000])

* slow ramp, 10 us
* Settle 2 us, window 12.0-12.5 us, kick at 12.5 us, no hold.
alter @vsup[pwl] = [ 0 0 10u $&vsupc ]
alter @ikick[pulse] = [ 0 20u 12.5u 2n 2n 20n 1 ]
alter @vhold[pwl] = [ 0 0 14u 0 ]
tran 1n 14u 0 2n
linearize
let ic = 1000*i(v.xfix.vsrf)
let ip = 1000*(i(v.xfix.vsvdd) + i(v.xfix.vsrf))
let const.ics = mean(ic[12000,12500])
let const.pds = mean(ip[12000,12500])
let const.his = vecmax(ic[12000,12500])
let const.los = vecmin(ic[12000,12500])
let dk = abs(ic/mean(ic[12300,12500]) - 1)
let const.kos = vecmax(dk[12524,14000])
let const.kes = vecmax(dk[13500,14000])
let dkw = dk[12524,14000]
let idx = vector(length(dkw))
let const.kss = 12524 + vecmax((idx + 1)*(dkw gt 0.01))
setplot const

* figures
* A dead bias is a figure, not an error: its currents are printed as measured, and its
* ratios are taken against at least 1 nA.
let pdcf = vsupc*pdf
let pdcs = vsupc*pds
let imin = icf
if ics < imin
  let imin = ics
end
if irs < imin
  let imin = irs
end
let icfd = icf
if icfd < 1e-6
  let icfd = 1e-6
end
let icsd = ics
if icsd < 1e-6
  let icsd = 1e-6
end
let split = 100*abs(icf - ics)/icfd
let flat = 100*(hif - lof)/icfd
if 100*(his - los)/icsd > flat
  let flat = 100*(his - los)/icsd
end

* kick settling
* A kick that moves the current by less than 1 %, or a current still outside 1 % in the last
* 0.5 us of its window, reads as the whole window (1476 ns), which no row accepts.
let kickf = ksf - 2524
if (kef > 0.01) or (kof le 0.01)
  let kickf = 1476
end
let kicks = kss - 12524
if (kes > 0.01) or (kos le 0.01)
  let kicks = 1476
end
let kick = kickf
if kicks > kick
  let kick = kicks
end
let kpeak = 100*kof

* report
echo "idle: fast ramp $&icf mA, $&pdcf mW; slow ramp $&ics mA, $&pdcs mW; restart $&irs mA"
echo "idle: kick settles in $&kickf ns (fast ramp) and $&kicks ns (slow ramp)"
echo "pdc_mw = $&pdcf"
echo "icore_ma = $&icf"
echo "icore_min_ma = $&imin"
echo "restart_icore_ma = $&irs"
echo "icore_split_pct = $&split"
echo "flat_pct = $&flat"
echo "kick_settle_ns = $&kick"
echo "kick_peak_fast_pct = $&kpeak"
.endc
.end
