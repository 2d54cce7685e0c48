* erdix: top of the Erdix programmable-gain PA driver (1.9 GHz, 16 segmented cascode cells).
* Ports as in the plan: rfin (50 ohm source, DC at 0 V through the termination), rfout (shared
* cascode drain, DC fed by the off-chip choke), en0..en15 (static thermometer enables, 1.8 V
* CMOS; code N = N pins high), vdd and vss (vss is the RF ground).
* The leaves (erdix_term, erdix_array, erdix_cgm, erdix_casbias) are supplied by the sign-off
* configuration from their own files; benches include this file for the level above them.
.subckt erdix rfin rfout en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 vdd vss
Xterm rfin vss erdix_term
Xarr rfin rfout vbias vcas en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14
+ en15 vdd vss erdix_array
Xcgm vbias icas vdd vss erdix_cgm
Xcas icas vcas vdd vss erdix_casbias
.ends erdix
