* ------------------------------------------------------------------------------------------
* sparam.spice  Erdix S-parameters, 0.1-6 GHz, every code, board's band
* ------------------------------------------------------------------------------------------
* Included by each band's deck after its board fixture, which sets fband, flo and fhi.
.include spice/erdix.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* Both ports at 0 V DC: rfin through the termination, out behind the DC block.
Vp1     rfin  0     dc 0 ac 1 portnum 1 z0 50
Vp2     out   0     dc 0 ac 0 portnum 2 z0 50
Vsup    vsup  0     {vdd}
Vens    ensrc 0     0
.csparam vsupc = {vdd}

Xdut    rfin  rfp   en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ pd vdd 0 erdix
Xfix    vsup  vdd   rfp   out   erdix_board

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Accumulators live in const, so that each code's .sp plot can be destroyed after use.
setplot const
let s11m = vector(17)
let kmn = vector(17)
let dmx = vector(17)
let fs11 = 0
let fk = 0
let fd = 0
let icore = -1

* codes 1..16, one .sp each
let k = 0
while k < 16
  setplot const
  let n = k + 1
  set curves = sparam_code$&n
  * A failed analysis leaves the previous code's figures here, which the fresh-value check catches.
  let s11m[n] = s11m[n-1]
  let kmn[n] = kmn[n-1]
  let dmx[n] = dmx[n-1]
  alter ven$&k dc = $&vsupc
  sp lin 591 0.1e9 6e9
  let f = real(frequency)
  let s11 = s_1_1
  let s22 = s_2_2
  let s21 = s_2_1
  let s12 = s_1_2
  let dd = mag(s11*s22 - s12*s21)
  let kr = (1 - mag(s11)^2 - mag(s22)^2 + dd^2) / (2*mag(s12*s21))
  * S11 in band
  * Both band edges are grid points; 1 Hz of slack covers rounding.
  let inb = (f ge flo - 1) and (f le fhi + 1)
  let s11db = db(mag(s11))
  let s11band = s11db*inb - 1000*(1 - inb)
  let const.s11m[n] = vecmax(s11band)
  let const.kmn[n] = vecmin(kr)
  let const.dmx[n] = vecmax(dd)
  * worst-case frequencies
  let const.fs11 = vecmax(f*(s11band eq vecmax(s11band)))
  let const.fk = vecmax(f*(kr eq vecmin(kr)))
  let const.fd = vecmax(f*(dd eq vecmax(dd)))
  * curves for the datasheet's plots
  wrdata $curves s11db kr dd
  set pn = $curplot
  setplot const
  let a1 = s11m[n]
  let a2 = kmn[n]
  let a3 = dmx[n]
  let b1 = fs11/1e9
  let b2 = fk/1e9
  let b3 = fd/1e9
  echo "code $&n s11 max $&a1 dB at $&b1 GHz, K min $&a2 at $&b2 GHz, delta max $&a3 at $&b3 GHz"
  destroy $pn
  let k = k + 1
end

* fresh values
let stale = 0
let n = 1
while n <= 16
  if abs(s11m[n] - s11m[n-1]) < 1e-9
    let stale = stale + 1
  end
  if abs(kmn[n] - kmn[n-1]) < 1e-9
    let stale = stale + 1
  end
  if abs(dmx[n] - dmx[n-1]) < 1e-12
    let stale = stale + 1
  end
  let n = n + 1
end
if stale > 0
  echo "sparam: $&stale figures repeat the previous code's value: stale result"
  quit 1
end

* worst over the codes
let s11max = vecmax(s11m[1,16])
let kmin = vecmin(kmn[1,16])
let dmax = vecmax(dmx[1,16])

* core current at code 16
op
let const.icore = 1000*i(v.xfix.vsrf)
setplot const
if not (icore > 0)
  echo "sparam: no operating point at code 16 (core current $&icore mA)"
  quit 1
end

* ------------------------------------------------------------------------------------------
* Power-down, code 16
* ------------------------------------------------------------------------------------------
* The modulator sees the same load; the PA sees an isolated input.
let pds11 = 1000
let pds21 = 1000
alter @vpd[pwl] = [ 0 $&vsupc ]
sp lin 591 0.1e9 6e9
let f = real(frequency)
let inb = (f ge flo - 1) and (f le fhi + 1)
let s11db = db(mag(s_1_1))
let s21db = db(mag(s_2_1))
let s11band = s11db*inb - 1000*(1 - inb)
let atf0 = abs(f - fband) lt 1
let const.pds11 = vecmax(s11band)
let const.pds21 = vecmax(s21db*atf0 - 1000*(1 - atf0))
wrdata sparam_pd s11db s21db
setplot const

* report
echo "s11_max_db = $&s11max"
echo "k_min = $&kmin"
echo "delta_max = $&dmax"
echo "icore_ma = $&icore"
echo "pd_s11_max_db = $&pds11"
echo "pd_s21_db = $&pds21"
.endc
