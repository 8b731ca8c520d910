* one type stated at two widths
* smallest widths: nfet_01v8 0.42 um at L 0.18 um, nfet_01v8 0.65 um at L 0.25 um
.subckt stated_two_widths A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.25
.ends
