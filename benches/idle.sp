* idle: Erdix at code 16 (all enables at vdd), no RF drive, the IP in the shared fixture.
* Proof that the bias starts and is stable (design review R4, R6): VDD ramps from 0 to {vdd}
* twice, in 10 ns (fast) and in 10 us (slow), one transient each. From each transient, after
* settling:
*   icore_fast_ma, icore_slow_ma   DC current into rfout, mA (mean over a 0.5 us window)
*   pdc_fast_mw, pdc_slow_mw       vdd x (I(vdd pin) + I(rfout pin)), mW, same window
*   flat_fast_pct, flat_slow_pct   peak-to-peak / mean of the rfout current over that window, %
*   kick_fast_ns, kick_slow_ns     after a 20 uA, 20 ns current pulse into the beta
*                                  multiplier's gate line u, the time from the pulse's end until
*                                  the rfout current stays within 1 % of its value before it
* and from the fast transient, at constant VDD:
*   restart_icore_ma               the beta multiplier held in its zero-current state (u at
*                                  0 V, PMOS gate line q at VDD, through ideal switches) for
*                                  0.5 us, then released: mean rfout current 2-2.5 us later
* Summary figures: pdc_mw and icore_ma (the fast ramp's), icore_min_ma (the lower of the two
* ramps and the restart), kick_settle_ns (the slower kick), flat_pct (the larger flatness),
* icore_split_pct (|fast - slow| / fast, %: both ramps must reach one state).
* The fixture's sense sources sit at the IP's pins, so the DC block's charging current (1 uF
* through the 50 ohm load: tau = 50 us, tens of mA after a ramp) is never counted (review R6).
* Any failed measure ends the deck with quit 1 after the figures that do not rest on it.
.include spice/erdix.spice
.include benches/fixture/pa_load.spice
Vs src 0 0
Rs src rfin 50
Rl out 0 50
Vsup vsup 0 pwl(0 0 10n {vdd})
.csparam vsupc = {vdd}
Xfix rfin out vsup en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ erdix_fix
* Code 16: every enable follows the supply.
Ven0 en0 vsup 0
Ven1 en1 vsup 0
Ven2 en2 vsup 0
Ven3 en3 vsup 0
Ven4 en4 vsup 0
Ven5 en5 vsup 0
Ven6 en6 vsup 0
Ven7 en7 vsup 0
Ven8 en8 vsup 0
Ven9 en9 vsup 0
Ven10 en10 vsup 0
Ven11 en11 vsup 0
Ven12 en12 vsup 0
Ven13 en13 vsup 0
Ven14 en14 vsup 0
Ven15 en15 vsup 0
* Kick: a current pulse into the beta multiplier's gate line (moves every bias of the IP).
Ikick 0 xfix.xdut.xcgm.u pulse(0 20u 2.5u 2n 2n 20n 1)
* Zero-current state: ideal switches hold u at 0 V and q at the supply from 4.0 to 4.5 us.
Vhold hc 0 pwl(0 0 4u 0 4.001u 1 4.5u 1 4.501u 0)
Shu xfix.xdut.xcgm.u 0 hc 0 swhold
Shq xfix.xdut.xcgm.q vsup hc 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
.control
set num_threads=1
save i(v.xfix.vsvdd) i(v.xfix.vsrf)
* Sentinels in the const plot: a measure that fails leaves no vector in the transient's plot,
* so its name falls back to the sentinel (-1e30); such figures are not printed.
setplot const
let bad = -1e30
foreach m icf pdf hif lof kbf kof kef ksf irs ics pds his los kbs kos kes kss
  let $m = bad
end
* ---- fast ramp (10 ns): settle 2 us, window 2.0-2.5 us, kick 2.5-2.524 us, hold 4.0-4.5 us
tran 1n 7u 0 2n
let ic = 1000*i(v.xfix.vsrf)
let ip = 1000*(i(v.xfix.vsvdd) + i(v.xfix.vsrf))
meas tran icf avg ic from=2.0u to=2.5u
meas tran pdf avg ip from=2.0u to=2.5u
meas tran hif max ic from=2.0u to=2.5u
meas tran lof min ic from=2.0u to=2.5u
meas tran kbf avg ic from=2.3u to=2.5u
let dkf = abs(ic/kbf - 1)
meas tran kof max dkf from=2.524u to=4.0u
meas tran kef max dkf from=3.5u to=4.0u
meas tran ksf when dkf=0.01 cross=last from=2.524u to=4.0u
meas tran irs avg ic from=6.5u to=7.0u
set icf = "$&icf"
set pdf = "$&pdf"
set hif = "$&hif"
set lof = "$&lof"
set kof = "$&kof"
set kef = "$&kef"
set ksf = "$&ksf"
set irs = "$&irs"
* ---- slow ramp (10 us): settle 2 us, window 12.0-12.5 us, kick 12.5-12.524 us, no hold
alter @vsup[pwl] = [ 0 0 10u $&vsupc ]
alter @ikick[pulse] = [ 0 20u 12.5u 2n 2n 20n 1 ]
alter @vhold[pwl] = [ 0 0 14u 0 ]
tran 1n 14u 0 2n
let ic = 1000*i(v.xfix.vsrf)
let ip = 1000*(i(v.xfix.vsvdd) + i(v.xfix.vsrf))
meas tran ics avg ic from=12.0u to=12.5u
meas tran pds avg ip from=12.0u to=12.5u
meas tran his max ic from=12.0u to=12.5u
meas tran los min ic from=12.0u to=12.5u
meas tran kbs avg ic from=12.3u to=12.5u
let dks = abs(ic/kbs - 1)
meas tran kos max dks from=12.524u to=14u
meas tran kes max dks from=13.5u to=14u
meas tran kss when dks=0.01 cross=last from=12.524u to=14u
set ics = "$&ics"
set pds = "$&pds"
set his = "$&his"
set los = "$&los"
set kos = "$&kos"
set kes = "$&kes"
set kss = "$&kss"
setplot const
* ---- figures (vdd x mA = mW); each printed only when its measures exist
let nfail = 0
foreach m icf pdf hif lof kof kef ksf irs ics pds his los kos kes kss
  if $$m < -1e29
    echo "idle: measure $m failed"
    let nfail = nfail + 1
  end
end
if $icf > -1e29
  echo "icore_fast_ma = $icf"
  echo "icore_ma = $icf"
end
if $ics > -1e29
  echo "icore_slow_ma = $ics"
end
if $irs > -1e29
  echo "restart_icore_ma = $irs"
end
if $pdf > -1e29
  let pdc_fast = vsupc*$pdf
  echo "pdc_fast_mw = $&pdc_fast"
  echo "pdc_mw = $&pdc_fast"
end
if $pds > -1e29
  let pdc_slow = vsupc*$pds
  echo "pdc_slow_mw = $&pdc_slow"
end
if $icf > -1e29 & $ics > -1e29 & $irs > -1e29
  let imin = $icf
  if $ics < imin
    let imin = $ics
  end
  if $irs < imin
    let imin = $irs
  end
  echo "icore_min_ma = $&imin"
  let split = 100*abs($icf - $ics)/abs($icf)
  echo "icore_split_pct = $&split"
end
if $icf > -1e29 & $hif > -1e29 & $lof > -1e29 & $ics > -1e29 & $his > -1e29 & $los > -1e29
  let flat_fast = 100*($hif - $lof)/abs($icf)
  let flat_slow = 100*($his - $los)/abs($ics)
  echo "flat_fast_pct = $&flat_fast"
  echo "flat_slow_pct = $&flat_slow"
  let flat = flat_fast
  if flat_slow > flat
    let flat = flat_slow
  end
  echo "flat_pct = $&flat"
end
* The kick must move the current by more than 1 % (else the settling measure fails and the
* deck stops); a current still outside 1 % in the last 0.5 us of its window reads as the whole
* window (1476 ns), which no row accepts.
if $kof > -1e29 & $kef > -1e29 & $ksf > -1e29 & $kos > -1e29 & $kes > -1e29 & $kss > -1e29
  let kick_peak_fast = 100*$kof
  let kick_peak_slow = 100*$kos
  echo "kick_peak_fast_pct = $&kick_peak_fast"
  echo "kick_peak_slow_pct = $&kick_peak_slow"
  let kick_fast = 1e9*($ksf - 2.524e-6)
  if $kef > 0.01
    let kick_fast = 1476
  end
  let kick_slow = 1e9*($kss - 12.524e-6)
  if $kes > 0.01
    let kick_slow = 1476
  end
  echo "kick_fast_ns = $&kick_fast"
  echo "kick_slow_ns = $&kick_slow"
  let kick = kick_fast
  if kick_slow > kick
    let kick = kick_slow
  end
  echo "kick_settle_ns = $&kick"
end
if nfail > 0
  echo "idle: $&nfail measures failed"
  quit 1
end
.endc
.end
