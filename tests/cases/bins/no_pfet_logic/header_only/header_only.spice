* inverter of high-Vt pfets behind a header, with no pfet_01v8 to set the header's bar
* smallest widths: nfet_01v8_lvt 0.42 um at L 0.18 um, pfet_01v8_hvt 0.84 um at L 0.25 um

.subckt header_only A SLEEP VGND VNB VPB VPWR Y
XMP Y A vpwrv VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMH vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
.ends
