* ------------------------------------------------------------------------------------------
* model_stair.sp  Erdix staircase of drive levels at one code
* ------------------------------------------------------------------------------------------
* benches/model.py writes both includes into the run folder: circuit.spice (header, netlist,
* top level, board, enables, pd driver) and stimulus.spice (the envelope, the code, the stop
* time and the saved nodes, which name an off unit's gate by the netlist's own naming).
.include circuit.spice
.include stimulus.spice

* ------------------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------------------
* The source at the board's band follows the envelope v(amp) behind its 50 ohm.
Bs      src   0     v = v(amp)*sin(2*pi*{fband}*time)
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
let tend = 0

* code
let k = 0
while k < code
  alter ven$&k dc = $&vsupc
  let k = k + 1
end

* transient on a grid of T/32
let dt = 1/fband/32
tran $&dt $&tstop 0 $&dt
set tplot = $curplot
let const.tend = time[length(time)-1]
setplot const
if not (tend ge tstop*0.99999)
  echo "model_stair: transient stopped at $&tend s, before $&tstop s"
  quit 1
end

* waveforms
setplot $tplot
linearize
set wr_singlescale
set wr_vecnames
wrdata stair.txt all
echo "model_stair: code $&code, $&tstop s written"
.endc
.end
