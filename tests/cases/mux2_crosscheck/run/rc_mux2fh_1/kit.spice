.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
XP1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m S n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 m sb n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 m sb n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 m S n0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6 X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN6 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
