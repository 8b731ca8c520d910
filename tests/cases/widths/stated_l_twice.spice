* one length stated twice
* smallest widths: nfet_01v8 0.42 um at L 0.18 um, nfet_01v8 0.42 um at L 0.18 um
.subckt stated_l_twice A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
