* the header shorted out in the schematic: the virtual supply is VPWR
.subckt rc_mux2fh_1 A0 A1 S SLEEP SLEEP_B VGND VNB VPB VPWR X
XP1 X A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XN1 X A1 vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XN2 X S A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
