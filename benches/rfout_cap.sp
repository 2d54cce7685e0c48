* ------------------------------------------------------------------------------------------
* rfout_cap.sp  Erdix admittance at rfout, code 16, both bands
* ------------------------------------------------------------------------------------------
.include spice/erdix.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* The IP alone, without a board. rfout is fed from the supply through 1 H, an open at RF, so
* the 1 A test current sees only the IP. The boards' shunt Cp is chosen against this figure.
Vs      src   0     0
Rs      src   rfin  50
Vsup    vdd   0     {vdd}
Vens    ensrc vdd   0
Lfeed   vdd   rfout 1
Itest   0     rfout dc 0 ac 1

Xdut    rfin  rfout en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ pd vdd 0 erdix

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
setplot const
let c19   = -1
let g19   = -1
let c09   = -1
let g09   = -1
let icore = -1

* operating point
op
let const.icore = 1000*i(lfeed)
setplot const
if not (icore > 0.1)
  echo "rfout_cap: core current $&icore mA: the bias is dead"
  quit 1
end

* admittance at each band's centre
ac lin 1 1.9e9 1.9e9
let y = 1/v(rfout)
let const.c19 = 1e12*imag(y)/(2*pi*1.9e9)
let const.g19 = 1e3*real(y)
setplot const
ac lin 1 0.9e9 0.9e9
let y = 1/v(rfout)
let const.c09 = 1e12*imag(y)/(2*pi*0.9e9)
let const.g09 = 1e3*real(y)
setplot const
if not ((c19 > 0) and (c09 > 0))
  echo "rfout_cap: no capacitance at rfout ($&c19 pF, $&c09 pF): no valid analysis"
  quit 1
end

* report
echo "rfout_cap_pf = $&c19"
echo "rfout_g_ms = $&g19"
echo "rfout_cap_900_pf = $&c09"
echo "rfout_g_900_ms = $&g09"
echo "icore_ma = $&icore"
.endc
.end
