* ------------------------------------------------------------------------------------------
* model_small.sp  Erdix small-signal gain and output noise, codes 16 and 8
* ------------------------------------------------------------------------------------------
* circuit.spice is written into the run folder by benches/model.py: the corner's header, the
* netlist of the four blocks, the top level, the board, the enable sources and the pd driver.
.include circuit.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* The load is noiseless, so the output noise is the driver's own with a 50 ohm source.
Vs      src   0     dc 0 ac 1
Rs      src   rfin  50
Rl      out   0     50    noisy=0
Vsup    vsup  0     {vdd}
Vens    ensrc 0     0
.csparam vsupc = {vdd}

Xdut    rfin  rfp   en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ pd vdd 0 erdix
Xfix    vsup  vdd   rfp   out   erdix_board

* KLU breaks .noise in this ngspice, so the sparse solver is used throughout.
.options sparse

* ------------------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------------------
.control
set num_threads=1
setplot const

* results
* Made here in const, as let reaches into another plot only for an existing vector.
let icore = -1
let gain = -1000
let onoise = 0
let onterm = 0
let onsource = 0

* code 16
let k = 0
while k < 16
  alter ven$&k dc = $&vsupc
  let k = k + 1
end
let code = 16

* codes 16 then 8, with the same steps
* Each pass leaves its figures under the code's own names, so a failed analysis that keeps
* the last plot shows up as two equal gains, which benches/model.py rejects.
let pass = 0
while pass < 2
  op
  let const.icore = 1000*i(v.xfix.vsrf)
  ac lin 1 $&fband $&fband
  let const.gain = db(2*mag(v(out)))
  noise v(out) vs lin 1 $&fband $&fband 1
  let const.onoise = onoise_spectrum
  let const.onterm = onoise_r.xdut.xterm.xr1.rsky130_fd_pr__res_generic_po
  let const.onsource = onoise_rs
  setplot const
  let noise = 10*log10(onoise^2/50/1e-3)
  let termpct = 100*onterm^2/onoise^2
  let sourcepct = 100*onsource^2/onoise^2
  echo "code $&code: icore_ma = $&icore"
  echo "code $&code: gain_db = $&gain"
  echo "code $&code: noise_dbm_hz = $&noise"
  echo "code $&code: noise_term_pct = $&termpct"
  echo "code $&code: noise_source_pct = $&sourcepct"

  * code 8: units 8..15 off
  let k = 8
  while k < 16
    alter ven$&k dc = 0
    let k = k + 1
  end
  let code = 8
  let pass = pass + 1
end
.endc
.end
