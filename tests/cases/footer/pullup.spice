* a footed inverter pair whose inner node a pfet gated by SLEEP_B holds high asleep
.subckt pullup A SLEEP_B VGND VNB VPB VPWR Y
XP1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XN1 m A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XU m SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XP2 Y m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XN2 Y m vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XF vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
