* ------------------------------------------------------------------------------------------
* sparam_900.sp  Erdix S-parameters, 0.1-6 GHz, every code, 900 MHz board
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load_900.spice
.include benches/analysis/sparam.spice
.end
