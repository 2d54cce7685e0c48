* ------------------------------------------------------------------------------------------
* compression_900.sp  Erdix output power and stress, 900 MHz board
* ------------------------------------------------------------------------------------------
.include benches/fixture/pa_load_900.spice
.include benches/analysis/compression.spice
.end
