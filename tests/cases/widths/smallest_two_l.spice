* two lengths at the smallest width, each stated
* smallest widths: nfet_01v8 0.42 um at L 0.25 um, nfet_01v8 0.42 um at L 0.18 um
.subckt smallest_two_l A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XM3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
