* nfet_01v8 just under its minimum width
* smallest widths: nfet_01v8 0.415 um at L 0.15 um
.subckt nfet_01v8_under A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=415n l=0.15
.ends
