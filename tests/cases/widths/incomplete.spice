* devices without w, without l, or with fingers
* smallest widths: nfet_01v8 0.65 um at L 0.15 um
.subckt incomplete A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65
XM3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2
.ends
