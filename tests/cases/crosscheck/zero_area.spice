* a footer finger whose vgndv diffusion has a perimeter and no area, which the junction deck keeps
.subckt footed A SLEEP_B VGND VNB VPB VPWR Y
X0 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.1 ps=0.9 w=0.5 l=0.18
X1 VGND SLEEP_B vgndv VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0 ps=1.7 w=0.42 l=0.18
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.2 as=0.19 ps=1.9 w=0.65 l=0.25
X3 Y A vgndv VNB sky130_fd_pr__nfet_01v8_lvt ad=0.22 pd=1.9 as=0.12 ps=0.3 w=0.42 l=0.15
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.19 pd=1.9 as=0.29 ps=2.2 w=0.7 l=0.25
Cw0 A Y 1e-17
.ends
