* steps: Erdix gain at 1.9 GHz for codes 1..16 (one .ac a code), all in one deck.
* Figures: gain_db (code 16, power gain |S21|^2 between 50 ohm terminations),
* min_step_db (smallest G(N) - G(N-1), N = 2..16), step_err_db (largest
* |G(N) - G(N-1) - 20log10(N/(N-1))|, N = 4..16), icore_ma (DC current into rfout at code 16).
* Fresh values (review R5): a code whose analysis fails would leave the last code's plot
* current and repeat its gain, so the deck stops with an error when two codes give the same
* gain.
.include spice/erdix.spice
.include benches/fixture/pa_load.spice
Vs src 0 dc 0 ac 1
Rs src rfin 50
Rl out 0 50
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
setplot const
let g = vector(17)
let k = 0
while k < 16
  alter ven$&k dc = $&vsupc
  ac lin 1 1.9e9 1.9e9
  let n = k + 1
  let g[n] = db(2*mag(v(out)))
  let k = k + 1
end
* fresh-value check: every code must have moved the gain by more than 1e-6 dB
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
op
let icore = 1000*i(v.xfix.vsrf)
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
.endc
.end
