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
* Code 8 from other pin sets
* ------------------------------------------------------------------------------------------
* Each set is eight pins from its first pin at its stride. The first set, en0..en7, is code 8
* of the loop above and is not run again.
*                      en0..en7  en8..en15  even  en4..en11
setplot const
compose first   values 0         8          0     4
compose stride  values 1         1          2     1
let g8 = vector(4)*0 - 1000
let g8[0] = g[8]

let s = 1
while s < 4
  setplot const
  let k = 0
  while k < 16
    alter ven$&k dc = 0
    let k = k + 1
  end
  let k = first[s]
  let m = 0
  while m < 8
    alter ven$&k dc = $&vsupc
    let k = k + stride[s]
    let m = m + 1
  end

  * Run from const, so a failed .ac leaves const current instead of a plot of its own.
  ac lin 1 $&fband $&fband
  set acplot = $curplot
  strcmp sameplot $acplot const
  if $sameplot = 0
    let k = first[s]
    let m = stride[s]
    echo "steps: code 8 from en$&k at stride $&m made no plot: stale result"
    quit 1
  end
  let const.g8[s] = db(2*mag(v(out)))
  setplot const
  destroy $acplot
  let s = s + 1
end
if vecmin(g8) < -999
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
let g8low = g8[0]
let g8high = g8[1]
let g8even = g8[2]
let g8middle = g8[3]
echo "code8_low_db = $&g8low"
echo "code8_high_db = $&g8high"
echo "code8_even_db = $&g8even"
echo "code8_middle_db = $&g8middle"
echo "code8_spread_db = $&spread"
.endc
