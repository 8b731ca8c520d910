* rc_xor2f_1 drawn with a model the kit does not have, so ngspice stops
.subckt rc_xor2f_1 A B SLEEP_B VGND VNB VPB VPWR X
XMN1 X A vgndv VNB sky130_fd_pr__nfet_nokit w=0.42 l=0.18
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
