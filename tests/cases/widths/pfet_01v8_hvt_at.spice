* pfet_01v8_hvt at its minimum width
* smallest widths: pfet_01v8_hvt 0.42 um at L 0.15 um
.subckt pfet_01v8_hvt_at A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
