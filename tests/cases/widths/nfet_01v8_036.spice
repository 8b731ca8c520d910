* nfet_01v8 at 0.36 um, which the drawing rules allow and no model bin covers
* smallest widths: nfet_01v8 0.36 um at L 0.15 um
.subckt nfet_01v8_036 A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
.ends
