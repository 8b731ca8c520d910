* pfet_01v8 at its minimum width
* smallest widths: pfet_01v8 0.42 um at L 0.15 um
.subckt pfet_01v8_at A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__pfet_01v8 w=0.42u l=0.15
.ends
