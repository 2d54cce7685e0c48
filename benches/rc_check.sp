* ------------------------------------------------------------------------------------------
* rc_check.sp  Erdix gain and vbias spread on the RC-extracted array
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load.spice
.include spice/erdix.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* Written by make rc from the netlist that this run simulates, because Magic numbers the
* resistors and net pieces afresh in every extraction.
.include build/rc/rc_nets.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* Node 0 is the array's vss pin, so the vss resistances all lie in the measured path.
Vs      src   0     dc 0 ac 1
Rs      src   rfin  50
Rl      out   0     50
Vsup    vsup  0     {vdd}
* code 16
Vens    ensrc 0     {vdd}

Xdut    rfin  rfp   en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ pd vdd 0 erdix
Xfix    vsup  vdd   rfp   out   erdix_board

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
setplot const
let gain = vector(6)*0 - 1000
let icore = -1
let vgate = -1
let spread = -1

* lists from rc_nets.py
* A foreach over a list that is not set runs zero times, so a missing list stops the run here.
if ($?rc_s = 0) or ($?rc_gate = 0)
  echo "rc_check: build/rc/rc_nets.spice gave no s pieces or replica gate"
  quit 1
end
echo "rc_check: $&rc_count resistors, $#rc_s pieces of the 16 s nets"

* operating point, every resistance
op
let const.icore = 1000*i(v.xfix.vsrf)
let const.vgate = v(xdut.xarr.$rc_gate)
let const.spread = 0
foreach node $rc_s
  let offset = 1000*abs(v(xdut.xarr.$node) - const.vgate)
  if offset > const.spread
    let const.spread = offset
  end
end
setplot const
if not ((icore > 0.1) and (vgate > 0.1))
  echo "rc_check: no bias (core current $&icore mA, replica gate $&vgate V)"
  quit 1
end

* ------------------------------------------------------------------------------------------
* Gain at code 16, chosen nets shorted
* ------------------------------------------------------------------------------------------
* Each case shorts one group at 1 mohm, and reset then restores the extracted values. Every
* .ac starts from const, so a failed one leaves const current and is caught.
* cases: 0 as extracted, 1 vss, 2 g, 3 x, 4 vcas (the codes of rc_nets.py), 5 every net
let case = 0
while case < 6
  let shorted = 0
  if case > 0
    let n = 0
    while n < rc_count
      if (rc_net[n] = case) or (case = 5)
        alter r.xdut.xarr.rw$&n = 1e-3
        let shorted = shorted + 1
      end
      let n = n + 1
    end
    if shorted = 0
      echo "rc_check: case $&case shorts no resistor"
      quit 1
    end
  end
  echo "rc_check: case $&case shorts $&shorted resistors"

  setplot const
  ac lin 1 $&fband $&fband
  set acplot = $curplot
  strcmp sameplot $acplot const
  if $sameplot = 0
    echo "rc_check: case $&case made no .ac plot"
    quit 1
  end
  let const.gain[case] = db(2*mag(v(out)))
  setplot const
  destroy $acplot
  if (case > 0) and (case < 5)
    reset
  end
  let case = case + 1
end
if vecmin(gain) < -999
  echo "rc_check: a case has no gain"
  quit 1
end

* ------------------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------------------
let extracted  = gain[0]
let vss_short  = gain[1]
let g_short    = gain[2]
let x_short    = gain[3]
let vcas_short = gain[4]
let all_short  = gain[5]
let vss_return = vss_short - extracted
echo "gain_db = $&extracted"
echo "gain_vss_short_db = $&vss_short"
echo "gain_g_short_db = $&g_short"
echo "gain_x_short_db = $&x_short"
echo "gain_vcas_short_db = $&vcas_short"
echo "gain_all_short_db = $&all_short"
echo "vss_return_db = $&vss_return"
echo "icore_ma = $&icore"
echo "s_spread_mv = $&spread"
echo "vbias_replica_v = $&vgate"
.endc
.end
