* ------------------------------------------------------------------------------------------
* steps.spice  Erdix gain at the board's band for every code
* ------------------------------------------------------------------------------------------
* Included by each band's deck after its board fixture, which sets fband, flo and fhi.
.include spice/erdix.spice
.include benches/fixture/enables.spice
.include benches/fixture/pd.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
Vs      src   0     dc 0 ac 1
Rs      src   rfin  50
Rl      out   0     50
Vsup    vsup  0     {vdd}
Vens    ensrc 0     0
.csparam vsupc = {vdd}
.csparam mismatch = {MC_MM_SWITCH}

Xdut    rfin  rfp   en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ pd vdd 0 erdix
Xfix    vsup  vdd   rfp   out   erdix_board

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
setplot const
let g = vector(17)
let icore = -1

* codes 1..16, one .ac each
let k = 0
while k < 16
  alter ven$&k dc = $&vsupc
  ac lin 1 $&fband $&fband
  let n = k + 1
  let g[n] = db(2*mag(v(out)))
  let k = k + 1
end

* fresh values
* A failed .ac leaves the previous code's plot current, so a repeated gain means a stale run.
let stale = 0
let n = 2
while n <= 16
  if abs(g[n] - g[n-1]) < 1e-6
    let stale = stale + 1
  end
  let n = n + 1
end
if stale > 0
  echo "steps: $&stale codes repeat the previous code's gain: stale result"
  quit 1
end

* core current at code 16
op
let const.icore = 1000*i(v.xfix.vsrf)

* ------------------------------------------------------------------------------------------
* Code 8 from pin sets split by switch position
* ------------------------------------------------------------------------------------------
* Unit k's select switch sits in column k%8 of the switch strip, where the vbias rail runs.
* Each set holds eight units: the strip's left half, its right half, the outer column pairs
* and the inner ones. Its row is judged on the nominal run, so a mismatch sample skips them.
setplot const
compose left   values 1 1 1 1 0 0 0 0 1 1 1 1 0 0 0 0
compose right  values 0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1
compose outer  values 1 1 0 0 0 0 1 1 1 1 0 0 0 0 1 1
compose inner  values 0 0 1 1 1 1 0 0 0 0 1 1 1 1 0 0
let g8 = vector(4)*0 - 1000
let nsets = 4
if mismatch > 0
  let nsets = 0
end

let s = 0
while s < nsets
  setplot const
  if s = 0
    let pins = left
  end
  if s = 1
    let pins = right
  end
  if s = 2
    let pins = outer
  end
  if s = 3
    let pins = inner
  end
  let k = 0
  while k < 16
    let level = vsupc*pins[k]
    alter ven$&k dc = $&level
    let k = k + 1
  end

  * Run from const, so a failed .ac leaves const current instead of a plot of its own.
  ac lin 1 $&fband $&fband
  set acplot = $curplot
  strcmp sameplot $acplot const
  if $sameplot = 0
    echo "steps: code 8 from pin set $&s made no plot: stale result"
    quit 1
  end
  let const.g8[s] = db(2*mag(v(out)))
  setplot const
  destroy $acplot
  let s = s + 1
end
if (nsets > 0) and (vecmin(g8) < -999)
  echo "steps: a pin set of code 8 has no gain: stale result"
  quit 1
end
let spread = vecmax(g8) - vecmin(g8)

* steps and their errors
let minstep = 100
let maxerr = 0
let n = 2
while n <= 16
  let st = g[n] - g[n-1]
  if st < minstep
    let minstep = st
  end
  if n >= 4
    let er = abs(st - 20*log10(n/(n-1)))
    if er > maxerr
      let maxerr = er
    end
  end
  let n = n + 1
end

* report
let n = 1
while n <= 16
  let gn = g[n]
  echo "code $&n gain $&gn dB"
  let n = n + 1
end
let gmax = g[16]
echo "gain_db = $&gmax"
echo "min_step_db = $&minstep"
echo "step_err_db = $&maxerr"
echo "icore_ma = $&icore"
if nsets > 0
  let g8left = g8[0]
  let g8right = g8[1]
  let g8outer = g8[2]
  let g8inner = g8[3]
  echo "code8_left_db = $&g8left"
  echo "code8_right_db = $&g8right"
  echo "code8_outer_db = $&g8outer"
  echo "code8_inner_db = $&g8inner"
  echo "code8_spread_db = $&spread"
end
.endc
