* ------------------------------------------------------------------------------------------
* vswr_900.sp  Erdix rated input into a 3:1 load, 900 MHz board
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load_900.spice
.include benches/analysis/vswr.spice
.end
