* L longer than the template minimum
* smallest widths: nfet_01v8 0.65 um at L 0.16 um
.subckt long_l A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.16
.ends
