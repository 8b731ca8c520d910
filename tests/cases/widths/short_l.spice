* L just under the template minimum
* smallest widths: nfet_01v8 0.65 um at L 0.145 um
.subckt short_l A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.145
.ends
