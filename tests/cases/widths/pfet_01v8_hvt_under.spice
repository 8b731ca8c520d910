* pfet_01v8_hvt just under its minimum width
* smallest widths: pfet_01v8_hvt 0.415 um at L 0.15 um
.subckt pfet_01v8_hvt_under A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__pfet_01v8_hvt w=0.415 l=0.15
.ends
