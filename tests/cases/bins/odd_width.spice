* a width that is not a whole nm
.subckt odd_width A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4205 l=0.15
.ends
