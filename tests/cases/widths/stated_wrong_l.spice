* statement gives the L of the wider device
* smallest widths: nfet_01v8 0.42 um at L 0.15 um
.subckt stated_wrong_l A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
