* no sleep device
.subckt ungated A VGND VNB VPB VPWR Y
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
