* instance of a subcircuit in the same file
* smallest widths: nfet_01v8 0.65 um at L 0.15 um
.subckt inner A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt local_subckt A Y VGND VNB
X1 A Y VGND VNB inner
.ends
