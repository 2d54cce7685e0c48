* ------------------------------------------------------------------------------------------
* vswr.sp  Erdix rated input into a 3:1 load, 1.9 GHz board
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load.spice
.include benches/analysis/vswr.spice
.end
