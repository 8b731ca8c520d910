* two-input nand, whose pull-down is a stack
.subckt kitnand A B VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.05 ps=0.6 w=0.65 l=0.15
X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.6 as=0.1 ps=1.2 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends
