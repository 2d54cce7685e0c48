* ------------------------------------------------------------------------------------------
* compression.sp  Erdix output power and cascode stress, 1.9 GHz board
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load.spice
.include benches/analysis/compression.spice
.end
