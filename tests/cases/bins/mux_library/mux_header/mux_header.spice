* MUX2 with a footer and a header, an always-on high-Vt inverter on A0, and a clamp
* smallest widths: nfet_01v8 0.42 um at L 0.18 um, nfet_01v8_lvt 0.42 um at L 0.18 um, pfet_01v8 0.5 um at L 0.25 um, pfet_01v8_hvt 0.65 um at L 0.25 um

.subckt mux_header A0 A1 S SLEEP SLEEP_B VGND VNB VPB VPWR X
XMP1 sb S vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMN1 sb S vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMP2 n1 A1 vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMN2 n1 A1 vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMP3 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.25
XMN3 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.2
XMN4 m S n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMP4 m sb n1 VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMN5 m sb n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMP5 m S n0 VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMP6 X m vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMN6 X m vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMC X SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMH1 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMH2 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMF2 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
