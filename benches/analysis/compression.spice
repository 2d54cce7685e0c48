* ------------------------------------------------------------------------------------------
* compression.spice  Erdix output power and stress under drive, board's band
* ------------------------------------------------------------------------------------------
* Included by each band's deck after its board fixture, which sets fband, flo and fhi.
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice
.include benches/fixture/rating.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* The source amplitude is set in .control from the small-signal gain.
Vs      src   0     dc 0 ac 1 sin(0 1 {fband} 0 0 0)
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

* CS probe
* The extraction renumbers the array's devices, so the CS's Vdsat is read from a copy of one
* half's CS whose gate and drain follow those of unit 0, half a.
Eprg    prg   0     xarr.xu0.xa.g 0 1
Eprx    prx   0     xarr.xu0.xa.x 0 1
Xprobe  prx   prg   0     0     sky130_fd_pr__nfet_01v8  w=12 l=0.15 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
setplot const

* period, grid and window
* 32 ns settle the bias and Cc time constants (60 periods at 1.9 GHz, 29 at 0.9 GHz); the
* fundamental is taken over 24 more periods. Against 63 ns the output moved by at most
* 0.004 dB and the stress by 1.6 mV at ss_cold and ff_cold in both bands.
let f0   = fband
let tp   = 1/f0
let dt   = tp/64
let nset = ceil(31.6e-9*f0)
let tw0  = nset*tp
let tw1  = (nset + 24)*tp
let npts = 24*64

* full-swing drive
* The larger of D + 14 dB and the rated input. 14 dB lies at least 2 dB above the envelope's
* highest peak at the model's EVM point, a margin that the model bench checks (row evm_peak).
let swing = 14

* results
* Made here in const with values that fail the checks below, so a failed analysis leaves them so.
* The vectors hold one element a drive: D first, then full swing.
let icore  = -1
let xk     = -1
let xr     = -1
let vds6   = -1
let vdsat6 = 1
let xmrg   = -1
let gss    = -1000
let pdrive = vector(2)*0 + 1000
let pout   = vector(2)*0 - 1000
let vdg    = vector(2)*0 + 1000
let vdsp   = vector(2)*0 - 1

* operating point, no drive
op
let const.icore = 1000*i(v.xfix.vsrf)
let const.xk = v(xarr.xu0.xa.x)
let const.xr = v(xarr.xr)
let const.vds6 = v(vdd) - v(icas)
let const.vdsat6 = @m.xcgm.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
setplot const
if not (icore > 0.1)
  echo "compression: core current $&icore mA at no drive: the bias is dead"
  quit 1
end

* small-signal gain
ac lin 1 $&fband $&fband
let const.gss = db(2*mag(v(out)))
setplot const
if not ((gss ge 5) and (gss le 25))
  echo "compression: small-signal gain $&gss dB lies outside 5-25 dB: no valid drive"
  quit 1
end

* ------------------------------------------------------------------------------------------
* Transient at each drive
* ------------------------------------------------------------------------------------------
save v(out) v(rfp) v(vcas) v(xarr.xu0.xa.x) @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat]
let drive = 0
while drive < 2
  setplot const
  if drive = 0
    set name = "compression drive"
  else
    set name = "full-swing drive"
  end

  * drive
  let pin = 4 - gss
  if drive = 1
    let pin = 4 - gss + swing
    if pin_rated > pin
      let pin = pin_rated
    end
  end
  let vamp = sqrt(8*50*1e-3*10^(pin/10))
  echo "compression: $name: G = $&gss dB, Pin = $&pin dBm, source amplitude $&vamp V"
  let vsinamp = 0
  alter @vs[sin] = [ 0 $&vamp $&fband 0 0 0 ]
  * alter takes vamp through a 6-digit echo: read the amplitude back and report the drive from it.
  let vsinamp = @vs[sin][1]
  if not (abs(vsinamp - vamp) < 1e-4*vamp)
    echo "compression: $name: the source amplitude reads $&vsinamp V, not $&vamp V"
    quit 1
  end

  * failing values for this drive
  let tend    = 0
  let vdsraw  = -1
  let nl      = 0
  let vout1   = 0
  let vrf1    = -1
  let vcasdc  = -1
  let vdgrms  = 1000
  let vdslin  = -1
  let dtgrid  = 0

  * transient
  * Started from const, so a transient that makes no plot leaves const current and its
  * vectors missing.
  tran $&dt $&tw1 $&tw0 $&dt
  set tplot = $curplot
  strcmp sameplot $tplot const
  if $sameplot = 0
    echo "compression: $name: the transient made no plot"
    quit 1
  end
  let const.tend = time[length(time)-1]
  let const.vdsraw = vecmax(v(rfp) - v(xarr.xu0.xa.x))

  * x above the CS's Vdsat over the window, at the compression drive
  if drive = 0
    let inwin = time ge tw0
    let const.xmrg = vecmin((v(xarr.xu0.xa.x) - @m.xprobe.msky130_fd_pr__nfet_01v8[vdsat])*inwin + 1000*(1 - inwin))
  end
  setplot const
  if not (tend ge tw1*0.9999)
    echo "compression: $name: transient stopped at $&tend s, before the window's end"
    quit 1
  end
  setplot $tplot
  linearize v(out) v(rfp) v(vcas) v(xarr.xu0.xa.x)
  set lplot = $curplot
  strcmp sameplot $lplot $tplot
  if $sameplot = 0
    echo "compression: $name: linearize made no plot"
    quit 1
  end
  let const.nl = length(time)
  setplot const
  if not (nl ge npts)
    echo "compression: $name: the uniform grid has $&nl points, fewer than $&npts"
    quit 1
  end
  setplot $lplot

  * fundamental by DFT over 24 periods
  let tw = time[0,npts-1]
  let ph = 2*pi*f0*(tw - tw[0])
  let vo = v(out)[0,npts-1]
  let vr = v(rfp)[0,npts-1]
  let vc = v(vcas)[0,npts-1]
  let vx = v(xarr.xu0.xa.x)[0,npts-1]
  let aoc = 2*mean(vo*cos(ph))
  let aos = 2*mean(vo*sin(ph))
  let arc = 2*mean(vr*cos(ph))
  let ars = 2*mean(vr*sin(ph))
  let const.vout1 = sqrt(aoc^2 + aos^2)
  let const.vrf1 = sqrt(arc^2 + ars^2)
  let const.vcasdc = mean(vc)
  let const.vdgrms = sqrt(mean((vr - vc)^2))
  let const.vdslin = vecmax(vr - vx)
  let const.dtgrid = tw[1] - tw[0]
  setplot const
  if not (abs(dtgrid - dt) < 1e-3*dt)
    echo "compression: $name: grid step $&dtgrid s differs from T/64"
    quit 1
  end
  destroy $lplot $tplot

  * figures of this drive
  * Stress is the larger of the formula with VDD and the waveform RMS of v(rfout) - v(vcas).
  let vdgform = sqrt(vrf1^2/2 + (vsupc - vcasdc)^2)
  echo "compression: $name: rfout fundamental $&vrf1 V, vcas DC $&vcasdc V"
  echo "compression: $name: stress by formula $&vdgform V, by waveform RMS $&vdgrms V"
  let pdrive[drive] = 10*log10(vsinamp^2/(8*50)/1e-3)
  let pout[drive]   = 10*log10(vout1^2/(2*50)/1e-3)
  let vdg[drive]    = vdgform
  if vdgrms > vdgform
    let vdg[drive] = vdgrms
  end
  let vdsp[drive] = vdsraw
  if vdslin > vdsraw
    let vdsp[drive] = vdslin
  end
  let drive = drive + 1
end

* ------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------
* Stress and peak Vds are the larger over the two drives.
setplot const
let vdgmax = vecmax(vdg)
let vdsmax = vecmax(vdsp)

* report
let pin0  = pdrive[0]
let pin1  = pdrive[1]
let pout0 = pout[0]
let pout1 = pout[1]
let vdg0  = vdg[0]
let vdg1  = vdg[1]
let vds0  = vdsp[0]
let vds1  = vdsp[1]
echo "pout_dbm = $&pout0"
echo "vdg_rms_v = $&vdgmax"
echo "vds_peak_v = $&vdsmax"
echo "gain_used_db = $&gss"
echo "drive_dbm = $&pin0"
echo "d_vdg_rms_v = $&vdg0"
echo "d_vds_peak_v = $&vds0"
echo "fullswing_drive_dbm = $&pin1"
echo "fullswing_pout_dbm = $&pout1"
echo "fullswing_vdg_rms_v = $&vdg1"
echo "fullswing_vds_peak_v = $&vds1"
echo "icore_ma = $&icore"
echo "xk_v = $&xk"
let m6mrg = vds6 - vdsat6
let repdx = 1000*abs(xr - xk)
echo "compression: icas mirror M6 Vds $&vds6 V, Vdsat $&vdsat6 V; replica x $&xr V"
echo "m6_margin_v = $&m6mrg"
echo "xk_margin_v = $&xmrg"
echo "replica_x_diff_mv = $&repdx"
.endc
