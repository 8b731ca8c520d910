* rc_invf_1 inverter with a local footer
* smallest widths: nfet_01v8 0.65 um at L 0.15 um, nfet_01v8_lvt 0.515 um at L 0.15 um, pfet_01v8 0.675 um at L 0.15 um

.subckt rc_invf_1 A SLEEP_B VGND VNB VPB VPWR Y

* logic
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15
XMN Y A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15

* footer, four fingers of 0.65 um, five times the logic nfet
XMF0 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMF2 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMF3 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends
