* a kit cell that lacks its select port
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 VGND VNB VPB VPWR X
XP1 X A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 X A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
