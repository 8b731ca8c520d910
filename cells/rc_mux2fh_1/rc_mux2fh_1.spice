* rc_mux2fh_1 MUX2 with a local footer and header: the A1 path and the output inverter gated, the A0 and select inverters always on
* smallest widths: nfet_01v8 0.42 um at L 0.15 um, nfet_01v8 0.42 um at L 0.18 um, nfet_01v8_lvt 0.42 um at L 0.18 um, pfet_01v8 0.65 um at L 0.25 um, pfet_01v8_hvt 0.84 um at L 0.25 um
* Asleep, header and footer are off and X floats in every input state.

.subckt rc_mux2fh_1 A0 A1 S SLEEP SLEEP_B VGND VNB VPB VPWR X

* select inverter, sb = !S, high-Vt and always on
XMP1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMN1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* A1 inverter, the fast path
XMP2 n1 A1 vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.25
XMN2 n1 A1 vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18

* A0 inverter, high-Vt and always on
XMP3 n0 A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMN3 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* transmission gates onto m: n1 while S is high, n0 while S is low
XMN4 m S n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMP4 m sb n1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.25
XMN5 m sb n0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMP5 m S n0 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.25

* output inverter, X = !m
XMP6 X m vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.25
XMN6 X m vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18

* header, six fingers at a sleep point
XMH1 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMH2 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMH3 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMH4 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMH5 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25
XMH6 vpwrv SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.25

* footer, seven fingers at a sleep point
XMF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF4 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF5 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF6 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF7 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
