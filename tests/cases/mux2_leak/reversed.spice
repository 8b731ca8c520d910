* header fingers written VPWR first, one with a continuation line, and a footer
.subckt rc_mux2fh_1 A0 A1 S SLEEP SLEEP_B VGND VNB VPB VPWR X
XP1 X A1 vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XN1 X A1 vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XP0 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.25
XN0 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XN2 X S n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XH1 VPWR SLEEP vpwrv VPB sky130_fd_pr__pfet_01v8_hvt w=0.84
+ l=0.25
XH2 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 vpwrv VGND 1f
.ends
