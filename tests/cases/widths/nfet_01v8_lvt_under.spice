* nfet_01v8_lvt just under its minimum width
* smallest widths: nfet_01v8_lvt 0.415 um at L 0.15 um
.subckt nfet_01v8_lvt_under A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=4.15e-7 l=0.15
.ends
