* inverter with a footer of two 0.42/0.18 um fingers, logic at the points of the redrawn rc_invf_1
* smallest widths: nfet_01v8 0.42 um at L 0.18 um, nfet_01v8_lvt 0.42 um at L 0.15 um, pfet_01v8 0.65 um at L 0.25 um

.subckt inv_footer A SLEEP_B VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.25
XMN Y A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMF0 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
