* ------------------------------------------------------------------------------------------
* steps.sp  Erdix gain at 1.9 GHz for every code
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load.spice
.include benches/analysis/steps.spice
.end
