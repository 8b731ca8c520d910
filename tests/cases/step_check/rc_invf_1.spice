* inverter with a footer, drawn by hand with the ports of rc_invf_1, as an extracted netlist for the step check
.subckt rc_invf_1 A SLEEP_B VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMN Y A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMF vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=2.1 l=0.18
.ends
