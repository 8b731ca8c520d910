* no MOS device to check
* smallest widths: nfet_01v8 0.65 um at L 0.15 um
.subckt no_mos A Y
R1 A Y 1k
.ends
