* statement without the length
* smallest widths: nfet_01v8 0.42 um
.subckt stated_no_l A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
