* statement omits the pfet
* smallest widths: nfet_01v8 0.65 um at L 0.15 um
.subckt stated_omits A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
