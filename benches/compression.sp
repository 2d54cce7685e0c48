* compression: Erdix output power at 1.9 GHz, code 16, at the specification's compression drive.
* 1. op, no drive: icore_ma (DC current into rfout, design review R4) and xk_v (DC of unit 0's
*    x node, the CS drain under the cascode; design review R2 asks for it at ss_cold).
* 2. .ac at 1.9 GHz: small-signal gain G = 20log10(2|v(out)|/|Vs|) between the 50 ohm source
*    resistor and the 50 ohm load, as in the steps bench. G outside 5-25 dB voids the run
*    (design review R5: a failed G would set the drive near +4 dBm and pass the row).
* 3. tran: a 1.9 GHz sine from the 50 ohm source at available power Pin = 4 - G dBm
*    (available power = Vs_amp^2 / (8 * 50), Vs_amp the open-circuit amplitude). It settles
*    for 120 periods (63 ns: bias and Cc time constants), then the fundamental is taken over the
*    next 24 whole periods (12.6 ns) on a uniform grid of T/64, by a DFT at 1.9 GHz by hand.
* Figures: pout_dbm (fundamental power into the 50 ohm load), vdg_rms_v (cascode drain-gate
* stress: the larger of the specification's sqrt(v^2/2 + (VDD - Vcas)^2), v the fundamental of
* rfout at the IP's pin and Vcas the DC of vcas over the window, and the waveform RMS of
* v(rfout) - v(vcas) over the window; design review m1), vds_peak_v (largest drain-source
* voltage of unit 0's cascode over the window), gain_used_db (G), drive_dbm (Pin), icore_ma,
* xk_v. No meas is used: every figure is computed from vectors, and a failed analysis leaves a
* vector missing, which is an error that voids the run, or fails an explicit check below.
.include spice/erdix.spice
.include benches/fixture/pa_load.spice
* Source: 50 ohm, open-circuit amplitude set in .control from G (1 V here is a placeholder).
Vs src 0 dc 0 ac 1 sin(0 1 1.9e9 0 0 0)
Rs src rfin 50
Rl out 0 50
Vsup vsup 0 {vdd}
.csparam vsupc = {vdd}
Xfix rfin out vsup en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ erdix_fix
* Code 16: all enables at the supply.
Ven0 en0 0 {vdd}
Ven1 en1 0 {vdd}
Ven2 en2 0 {vdd}
Ven3 en3 0 {vdd}
Ven4 en4 0 {vdd}
Ven5 en5 0 {vdd}
Ven6 en6 0 {vdd}
Ven7 en7 0 {vdd}
Ven8 en8 0 {vdd}
Ven9 en9 0 {vdd}
Ven10 en10 0 {vdd}
Ven11 en11 0 {vdd}
Ven12 en12 0 {vdd}
Ven13 en13 0 {vdd}
Ven14 en14 0 {vdd}
Ven15 en15 0 {vdd}
.control
set num_threads=1
setplot const
* period, grid and window: settle 120 periods, then 24 periods at T/64
let f0 = 1.9e9
let tp = 1/f0
let dt = tp/64
let tw0 = 120*tp
let tw1 = 144*tp
let npts = 24*64
* results, created here in const with values that fail the checks below: an analysis that
* fails leaves them so (a vector first made inside an analysis plot is lost at the next one)
let icore = -1
let xk = -1
let gss = -1000
let vsinamp = 0
let tend = 0
let vdsraw = -1
let nl = 0
let vout1 = 0
let vrf1 = -1
let vcasdc = -1
let vdgwave = -1
let vdslin = -1
let dtgrid = 0
* 1. operating point without drive
op
let const.icore = 1000*i(v.xfix.vsrf)
let const.xk = v(xfix.xdut.xarr.xu0.x)
setplot const
if not (icore > 0.1)
  echo "compression: core current $&icore mA at no drive: the bias is dead"
  quit 1
end
* 2. small-signal gain at 1.9 GHz
ac lin 1 1.9e9 1.9e9
let const.gss = db(2*mag(v(out)))
setplot const
if not ((gss ge 5) and (gss le 25))
  echo "compression: small-signal gain $&gss dB lies outside 5-25 dB: no valid drive"
  quit 1
end
let pin = 4 - gss
let vamp = sqrt(8*50*1e-3*10^(pin/10))
echo "compression: G = $&gss dB, drive Pin = $&pin dBm, source amplitude $&vamp V"
alter @vs[sin] = [ 0 $&vamp 1.9e9 0 0 0 ]
* the echo that carries vamp into alter keeps 6 digits: check the amplitude that was set, and
* report the drive from it
let vsinamp = @vs[sin][1]
if not (abs(vsinamp - vamp) < 1e-4*vamp)
  echo "compression: the source amplitude reads $&vsinamp V, not $&vamp V"
  quit 1
end
* 3. transient: save only the nodes that the figures need
save v(out) v(xfix.rfp) v(xfix.xdut.vcas) v(xfix.xdut.xarr.xu0.x)
tran $&dt $&tw1 $&tw0 $&dt
set tplot = $curplot
let const.tend = time[length(time)-1]
let const.vdsraw = vecmax(v(xfix.rfp) - v(xfix.xdut.xarr.xu0.x))
setplot const
if not (tend ge tw1*0.9999)
  echo "compression: transient stopped at $&tend s, before the window's end"
  quit 1
end
setplot $tplot
linearize v(out) v(xfix.rfp) v(xfix.xdut.vcas) v(xfix.xdut.xarr.xu0.x)
set lplot = $curplot
let nl = length(time)
let const.nl = nl
setplot const
if not (nl ge npts)
  echo "compression: the uniform grid has $&nl points, fewer than $&npts"
  quit 1
end
setplot $lplot
* DFT at f0 over exactly 24 periods (points 0 .. npts-1 of the grid)
let tw = time[0,npts-1]
let ph = 2*pi*f0*(tw - tw[0])
let vo = v(out)[0,npts-1]
let vr = v(xfix.rfp)[0,npts-1]
let vc = v(xfix.xdut.vcas)[0,npts-1]
let vx = v(xfix.xdut.xarr.xu0.x)[0,npts-1]
let aoc = 2*mean(vo*cos(ph))
let aos = 2*mean(vo*sin(ph))
let arc = 2*mean(vr*cos(ph))
let ars = 2*mean(vr*sin(ph))
let const.vout1 = sqrt(aoc^2 + aos^2)
let const.vrf1 = sqrt(arc^2 + ars^2)
let const.vcasdc = mean(vc)
let const.vdgwave = sqrt(mean((vr - vc)^2))
let const.vdslin = vecmax(vr - vx)
let const.dtgrid = tw[1] - tw[0]
setplot const
if not (abs(dtgrid - dt) < 1e-3*dt)
  echo "compression: grid step $&dtgrid s differs from T/64"
  quit 1
end
let pout = 10*log10(vout1^2/(2*50)/1e-3)
let pin = 10*log10(vsinamp^2/(8*50)/1e-3)
let vdgform = sqrt(vrf1^2/2 + (vsupc - vcasdc)^2)
let vdg = vdgform
if vdgwave > vdgform
  let vdg = vdgwave
end
let vdsp = vdsraw
if vdslin > vdsraw
  let vdsp = vdslin
end
echo "compression: rfout fundamental $&vrf1 V, vcas DC $&vcasdc V"
echo "compression: stress by formula $&vdgform V, by waveform RMS $&vdgwave V"
echo "pout_dbm = $&pout"
echo "vdg_rms_v = $&vdg"
echo "vds_peak_v = $&vdsp"
echo "gain_used_db = $&gss"
echo "drive_dbm = $&pin"
echo "icore_ma = $&icore"
echo "xk_v = $&xk"
.endc
.end
