* ------------------------------------------------------------------------------------------
* sparam.sp  Erdix S-parameters, 0.1-6 GHz, every code, 1.9 GHz board
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load.spice
.include benches/analysis/sparam.spice
.end
