* The cells of a leakage bench run with a wider first footer finger than rc_invf_1's schematic
* rc_invf_1 inverter with a local footer
* smallest widths: nfet_01v8 0.42 um at L 0.18 um, nfet_01v8_lvt 0.42 um at L 0.18 um, pfet_01v8 0.5 um at L 0.25 um

.subckt rc_invf_1 A SLEEP_B VGND VNB VPB VPWR Y

* logic
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMN Y A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18

* footer, five fingers at a sleep point
XMF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
XMF2 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMF3 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMF4 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMF5 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

.ends
* kit inverter, one finger each way
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A Y 4.76e-17
.ends
