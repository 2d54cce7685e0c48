* ------------------------------------------------------------------------------------------
* steps_900.sp  Erdix gain for every code, 900 MHz board
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load_900.spice
.include benches/analysis/steps.spice
.end
