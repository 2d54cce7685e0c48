* sparam: Erdix two-port S-parameters from 0.1 to 6 GHz at every code N = 1..16 (one .sp a code).
* Port 1 at rfin, port 2 at the fixture's out (the 50 ohm load of the output network).
* Figures, over all codes: s11_max_db (largest |S11| over 1.7-2.1 GHz), k_min (smallest Rollett
* K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|) over 0.1-6 GHz), delta_max (largest
* |D| = |S11 S22 - S12 S21| over 0.1-6 GHz), icore_ma (DC current into rfout at code 16, from
* an op; a zero-current bias would pass the S-parameter rows, design review R4).
* Fresh values (review R5): a code whose analysis fails would leave the last code's plot
* current and repeat its figures, so the deck destroys each code's plot after use and stops with
* an error when a code repeats any figure of the previous code.
.include spice/erdix.spice
.include benches/fixture/pa_load.spice
* Frequency grid: 10 MHz steps (591 points), so 1.7 and 2.1 GHz are both on it.
* Ports: V sources with a 50 ohm reference; DC 0 V at both (rfin sits at 0 V
* through the termination, out is behind the fixture's DC block).
Vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 0 portnum 2 z0 50
Vsup vsup 0 {vdd}
.csparam vsupc = {vdd}
Xfix rfin out vsup en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ erdix_fix
Ven0 en0 0 0
Ven1 en1 0 0
Ven2 en2 0 0
Ven3 en3 0 0
Ven4 en4 0 0
Ven5 en5 0 0
Ven6 en6 0 0
Ven7 en7 0 0
Ven8 en8 0 0
Ven9 en9 0 0
Ven10 en10 0 0
Ven11 en11 0 0
Ven12 en12 0 0
Ven13 en13 0 0
Ven14 en14 0 0
Ven15 en15 0 0
.control
set num_threads=1
* accumulators live in const, so that every code's .sp plot can be destroyed after use
setplot const
let s11m = vector(17)
let kmn = vector(17)
let dmx = vector(17)
let fs11 = 0
let fk = 0
let fd = 0
let icore = -1
let k = 0
while k < 16
  setplot const
  let n = k + 1
  * prefill with the previous code's figures: a failed analysis leaves them and is caught below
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
  * S11 band 1.7-2.1 GHz (both ends are grid points; 1 Hz of slack for rounding): points
  * outside the band are pushed to -1000 dB
  let inb = (f ge 1.7e9 - 1) and (f le 2.1e9 + 1)
  let s11db = db(mag(s11))
  let s11band = s11db*inb - 1000*(1 - inb)
  let const.s11m[n] = vecmax(s11band)
  let const.kmn[n] = vecmin(kr)
  let const.dmx[n] = vecmax(dd)
  * where each worst case lies, for the log
  let const.fs11 = vecmax(f*(s11band eq vecmax(s11band)))
  let const.fk = vecmax(f*(kr eq vecmin(kr)))
  let const.fd = vecmax(f*(dd eq vecmax(dd)))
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
* fresh-value check: a code that repeats any figure of the previous code is stale
let stale = 0
* (index 0 holds 0, which no real code gives exactly)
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
let s11max = vecmax(s11m[1,16])
let kmin = vecmin(kmn[1,16])
let dmax = vecmax(dmx[1,16])
* core current at code 16 (every enable is now high); icore stays at -1 if the op fails
op
let const.icore = 1000*i(v.xfix.vsrf)
setplot const
if not (icore > 0)
  echo "sparam: no operating point at code 16 (core current $&icore mA)"
  quit 1
end
echo "s11_max_db = $&s11max"
echo "k_min = $&kmin"
echo "delta_max = $&dmax"
echo "icore_ma = $&icore"
.endc
.end
