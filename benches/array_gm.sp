* ------------------------------------------------------------------------------------------
* array_gm.sp  Erdix array transconductance at 1.9 GHz, code 16
* ------------------------------------------------------------------------------------------
.include spice/erdix_term.spice
.include spice/erdix_cgm.spice
.include spice/erdix_casbias.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* rfout is held at the supply, an AC short, so its current is the short-circuit output current.
Vs      src   0     dc 0 ac 1
Rs      src   rfin  50
Vsup    vdd   0     {vdd}
Vens    ensrc vdd   0
Vout    vdd   rfout 0

Xterm   rfin  0     erdix_term
Xarr    rfin  rfout vbias vcas  en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13
+ en14 en15 vdd 0 erdix_array
Xcgm    vbias icas  ishift vcas pd   vdd   0     erdix_cgm
Xcas    icas  ishift vcas pd   vdd   0     erdix_casbias

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
setplot const
let gm = -1
let icore = -1

* core current
op
let const.icore = 1000*i(vout)

* transconductance from rfin to rfout
ac lin 1 1.9e9 1.9e9
let const.gm = 1000*mag(i(vout)/v(rfin))
setplot const
if not ((icore > 0.1) and (gm > 0))
  echo "array_gm: no bias (core current $&icore mA) or no gain"
  quit 1
end

* report
echo "gm_ms = $&gm"
echo "icore_ma = $&icore"
.endc
.end
