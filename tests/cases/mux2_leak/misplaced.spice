* a pfet gated by SLEEP between two inner nodes
.subckt rc_mux2fh_1 A0 A1 S SLEEP SLEEP_B VGND VNB VPB VPWR X
XP1 X A1 vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XH1 vpwrv SLEEP n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XH2 n1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XF1 X SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
