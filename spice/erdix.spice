* ------------------------------------------------------------------------------------------
* erdix.spice  Erdix programmable-gain PA driver, top level
* ------------------------------------------------------------------------------------------

* The sign-off configuration supplies the four leaves from their own files, so this file
* includes none of them.

.subckt erdix rfin rfout en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 pd vdd vss

* Termination
Xterm   rfin  vss   erdix_term

* Array
Xarr    rfin  rfout vbias vcas  en0   en1   en2   en3   en4   en5   en6   en7   en8   en9
+ en10  en11  en12  en13  en14  en15  vdd   vss   erdix_array

* Bias
Xcgm    vbias icas  ishift vcas pd   vdd   vss   erdix_cgm
Xcas    icas  ishift vcas pd   vdd   vss   erdix_casbias

.ends erdix
