* MOS models outside the template
* smallest widths: nfet_01v8 0.65 um at L 0.15 um
.subckt unknown_model A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
XM3 Y A VGND VNB nokit__nfet_01v8 w=0.65 l=0.15
M4 Y A VGND VNB nokit_nmos w=0.65 l=0.15
.ends
