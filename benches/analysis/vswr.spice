* ------------------------------------------------------------------------------------------
* vswr.spice  Erdix device voltages at the rated input into 3:1
* ------------------------------------------------------------------------------------------
* Included by each band's deck after its board fixture, which sets fband, flo and fhi.
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice
.include benches/fixture/rating.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* The source amplitude is set in .control from the rated input.
Vs      src   0     dc 0 sin(0 1 {fband} 0 0 0)
Rs      src   rfin  50
Vsup    vsup  0     {vdd}
Vens    ensrc vsup  0

* IP blocks
* Written out at the top level, as in spice/erdix.spice, so that probes inside the drawn array
* reach its extracted nets.
Xterm   rfin  0     erdix_term
Xarr    rfin  rfp   vbias vcas  en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 vdd 0 erdix_array
Xcgm    vbias icas  ishift vcas pd   vdd   0     erdix_cgm
Xcas    icas  ishift vcas pd   vdd   0     erdix_casbias

Xfix    vsup  vdd   rfp   out   erdix_board

* Mismatched load
* 150 ohm behind a lossless 50 ohm line: a reflection of 0.5 (3:1) at out, turned by 45 degrees
* for each T/16 of delay. Rb alone is the phase-0 load; .control swaps Rb and Rsel for the line.
Vl      out   lo    0
Rb      lo    0     150
Rsel    lo    lin   1e12
* rel = 10 keeps the line from setting a breakpoint at every slope change of the tone, each of
* which cuts the next step to a tenth (four times the steps).
Tl      lin   0     lend  0     z0=50 td={1/(16*fband)} rel=10
Rt      lend  0     150

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
setplot const

* period, grid and window
* 32 ns of settling (60 periods at 1.9 GHz, 29 at 0.9 GHz), then a window of 12 periods, the
* whole transient at T/64. Against 63 ns and 24 periods the peaks moved by at most 1.1 mV and
* the power spread by 0.007 dB at ff_cold, at half the time. Settling at T/16 with PWL corners
* every T/64 in the window cost as much, since each corner cuts the next step to a tenth, and
* read the peaks up to 0.8 % high.
let f0   = fband
let tp   = 1/f0
let dt   = tp/64
let nset = ceil(31.6e-9*f0)
let tw0  = nset*tp
let tw1  = (nset + 12)*tp
let npts = 12*64
let nph  = 8

* results
* Made here in const with values that fail the checks below, so a failed analysis leaves them so.
* One element a phase, 45 degrees apart.
let icore  = -1
let pdrive = 1000
let pout   = vector(nph)*0 - 1000
let gload  = vector(nph)*0 + 1000
let csgx   = vector(nph)*0 + 1000
let csgs   = vector(nph)*0 + 1000
let csxs   = vector(nph)*0 + 1000
let casgd  = vector(nph)*0 + 1000
let casgs  = vector(nph)*0 + 1000
let casds  = vector(nph)*0 + 1000

* operating point, no drive
op
let const.icore = 1000*i(v.xfix.vsrf)
setplot const
if not (icore > 0.1)
  echo "vswr: core current $&icore mA at no drive: the bias is dead"
  quit 1
end

* rated drive
let vamp = sqrt(8*50*1e-3*10^(pin_rated/10))
let vsinamp = 0
alter @vs[sin] = [ 0 $&vamp $&fband 0 0 0 ]
* alter takes vamp through a 6-digit echo: read the amplitude back and report the drive from it.
let vsinamp = @vs[sin][1]
if not (abs(vsinamp - vamp) < 1e-4*vamp)
  echo "vswr: the source amplitude reads $&vsinamp V, not $&vamp V"
  quit 1
end
let pdrive = 10*log10(vsinamp^2/(8*50)/1e-3)
echo "vswr: rated drive $&pdrive dBm, source amplitude $&vsinamp V"

* ------------------------------------------------------------------------------------------
* Transient at each load phase
* ------------------------------------------------------------------------------------------
save v(out) i(vl) v(rfp) v(vcas)
+ v(xarr.xu0.xa.g) v(xarr.xu0.xa.x) v(xarr.xu0.xb.g) v(xarr.xu0.xb.x)
+ v(xarr.xu7.xa.g) v(xarr.xu7.xa.x) v(xarr.xu7.xb.g) v(xarr.xu7.xb.x)
+ v(xarr.xu8.xa.g) v(xarr.xu8.xa.x) v(xarr.xu8.xb.g) v(xarr.xu8.xb.x)
+ v(xarr.xu15.xa.g) v(xarr.xu15.xa.x) v(xarr.xu15.xb.g) v(xarr.xu15.xb.x)
let k = 0
while k < nph
  setplot const
  let phase = 45*k

  * load
  if k = 0
    alter rb = 150
    alter rsel = 1e12
  else
    let tdl = k*tp/16
    alter rb = 1e12
    alter rsel = 1e-3
    alter @tl[td] = $&tdl
    let tdset = @tl[td]
    if not (abs(tdset - tdl) < 1e-4*tdl)
      echo "vswr: $&phase deg: the line's delay reads $&tdset s, not $&tdl s"
      quit 1
    end
  end

  * failing values for this phase
  let tend   = 0
  let nraw   = 0
  let stepmx = 1
  let nl     = 0
  let dtgrid = 0

  * transient
  * Started from const, so a transient that makes no plot leaves const current and its
  * vectors missing.
  tran $&dt $&tw1 $&tw0 $&dt
  set tplot = $curplot
  strcmp sameplot $tplot const
  if $sameplot = 0
    echo "vswr: $&phase deg: the transient made no plot"
    quit 1
  end
  let const.tend = time[length(time)-1]
  let const.nraw = length(time)
  let const.stepmx = vecmax(time[1,length(time)-1] - time[0,length(time)-2])
  setplot const
  if not (tend ge tw1*0.9999)
    echo "vswr: $&phase deg: transient stopped at $&tend s, before the window's end"
    quit 1
  end
  if not ((nraw ge npts) and (stepmx le dt*1.000001))
    echo "vswr: $&phase deg: $&nraw raw points in the window, largest step $&stepmx s: coarser than T/64"
    quit 1
  end
  setplot $tplot

  * cells and cascodes
  let vr = v(rfp)
  let vc = v(vcas)
  let g0a = v(xarr.xu0.xa.g)
  let x0a = v(xarr.xu0.xa.x)
  let g0b = v(xarr.xu0.xb.g)
  let x0b = v(xarr.xu0.xb.x)
  let g7a = v(xarr.xu7.xa.g)
  let x7a = v(xarr.xu7.xa.x)
  let g7b = v(xarr.xu7.xb.g)
  let x7b = v(xarr.xu7.xb.x)
  let g8a = v(xarr.xu8.xa.g)
  let x8a = v(xarr.xu8.xa.x)
  let g8b = v(xarr.xu8.xb.g)
  let x8b = v(xarr.xu8.xb.x)
  let g15a = v(xarr.xu15.xa.g)
  let x15a = v(xarr.xu15.xa.x)
  let g15b = v(xarr.xu15.xb.g)
  let x15b = v(xarr.xu15.xb.x)
  let cgx  = vector(8)*0 + 1000
  let cgs  = vector(8)*0 + 1000
  let cxs  = vector(8)*0 + 1000
  let ccgs = vector(8)*0 + 1000
  let ccds = vector(8)*0 + 1000
  let pcgd = 1000
  let pcgd = vecmax(abs(vc - vr))
  let c = 0
  foreach cell 0a 0b 7a 7b 8a 8b 15a 15b
    let pgx  = 1000
    let pgs  = 1000
    let pxs  = 1000
    let pcgs = 1000
    let pcds = 1000
    let pgx  = vecmax(abs(g$cell - x$cell))
    let pgs  = vecmax(abs(g$cell))
    let pxs  = vecmax(abs(x$cell))
    let pcgs = vecmax(abs(vc - x$cell))
    let pcds = vecmax(abs(vr - x$cell))
    echo "vswr: $&phase deg: unit $cell CS g-x $&pgx g-vss $&pgs x-vss $&pxs V, cascode g-d $&pcgd g-s $&pcgs d-s $&pcds V"
    let cgx[c]  = pgx
    let cgs[c]  = pgs
    let cxs[c]  = pxs
    let ccgs[c] = pcgs
    let ccds[c] = pcds
    let c = c + 1
  end
  let const.csgx[k]  = vecmax(cgx)
  let const.csgs[k]  = vecmax(cgs)
  let const.csxs[k]  = vecmax(cxs)
  let const.casgd[k] = pcgd
  let const.casgs[k] = vecmax(ccgs)
  let const.casds[k] = vecmax(ccds)

  * uniform grid for the fundamental
  linearize v(out) i(vl)
  set lplot = $curplot
  strcmp sameplot $lplot $tplot
  if $sameplot = 0
    echo "vswr: $&phase deg: linearize made no plot"
    quit 1
  end
  let const.nl = length(time)
  setplot const
  if not (nl ge npts)
    echo "vswr: $&phase deg: the uniform grid has $&nl points, fewer than $&npts"
    quit 1
  end
  setplot $lplot

  * fundamental by DFT over 12 periods
  let tw = time[0,npts-1]
  let ph = 2*pi*f0*(tw - tw[0])
  let vo = v(out)[0,npts-1]
  let io = i(vl)[0,npts-1]
  let vre = 2*mean(vo*cos(ph))
  let vim = -2*mean(vo*sin(ph))
  let ire = 2*mean(io*cos(ph))
  let iim = -2*mean(io*sin(ph))
  let const.dtgrid = tw[1] - tw[0]
  let const.pout[k] = 10*log10((vre*ire + vim*iim)/2/1e-3)

  * reflection seen at out, against 0.5 at -45 k degrees
  let are = vre - 50*ire
  let aim = vim - 50*iim
  let bre = vre + 50*ire
  let bim = vim + 50*iim
  let gre = (are*bre + aim*bim)/(bre^2 + bim^2)
  let gim = (aim*bre - are*bim)/(bre^2 + bim^2)
  let const.gload[k] = sqrt((gre - 0.5*cos(pi*k/4))^2 + (gim + 0.5*sin(pi*k/4))^2)
  let gmag = sqrt(gre^2 + gim^2)
  let gdeg = 180/pi*atan(gim/gre)
  if gre < 0
    let gdeg = gdeg + 180
  end
  if gdeg > 180
    let gdeg = gdeg - 360
  end
  let pk = const.pout[k]
  echo "vswr: $&phase deg: load reflection $&gmag at $&gdeg deg, output $&pk dBm"
  setplot const
  if not (abs(dtgrid - dt) < 1e-3*dt)
    echo "vswr: $&phase deg: grid step $&dtgrid s differs from T/64"
    quit 1
  end
  if not (gload[k] < 0.01)
    echo "vswr: $&phase deg: the load's reflection is off its target"
    quit 1
  end
  destroy $lplot $tplot
  let k = k + 1
end

* ------------------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------------------
* Peaks are the largest over phases and the probed cells.
setplot const
let csgxmax  = vecmax(csgx)
let csgsmax  = vecmax(csgs)
let csxsmax  = vecmax(csxs)
let casgdmax = vecmax(casgd)
let casgsmax = vecmax(casgs)
let casdsmax = vecmax(casds)
let poutmin  = vecmin(pout)
let poutmax  = vecmax(pout)
let spread   = poutmax - poutmin
echo "cs_gx_peak_v = $&csgxmax"
echo "cs_gs_peak_v = $&csgsmax"
echo "cs_xs_peak_v = $&csxsmax"
echo "cas_gd_peak_v = $&casgdmax"
echo "cas_gs_peak_v = $&casgsmax"
echo "cas_ds_peak_v = $&casdsmax"
echo "pout_spread_db = $&spread"
echo "pout_min_dbm = $&poutmin"
echo "pout_max_dbm = $&poutmax"
echo "drive_dbm = $&pdrive"
echo "icore_ma = $&icore"
.endc
