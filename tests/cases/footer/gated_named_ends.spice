* footer and header around one inverter, its .ends named as signoff extract writes it
.subckt gated A SLEEP SLEEP_B VGND VNB VPB VPWR Y
XP Y A vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XN Y A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XH vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1
+ l=0.25
XF vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
C1 Y VGND 1f
.ends gated
