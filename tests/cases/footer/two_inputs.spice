* two data inputs
.subckt two_inputs A B SLEEP_B VGND VNB VPB VPWR Y
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XN1 Y A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 mid B vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XF vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
