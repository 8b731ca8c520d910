* rc_xor2f_1 XOR2 with a local footer: a NOR2 and an AOI21, every logic nfet on the virtual ground
* smallest widths: nfet_01v8 0.42 um at L 0.15 um, nfet_01v8_lvt 0.42 um at L 0.18 um, pfet_01v8 0.5 um at L 0.25 um
* Asleep, the footer is off and XMPC holds X at VPWR in every input state.

.subckt rc_xor2f_1 A B SLEEP_B VGND VNB VPB VPWR X

* NOR2: nor = !(A | B)
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMP2 nor B p1 VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMN1 nor A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMN2 nor B vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18

* AOI21: X = !((A & B) | nor)
XMP3 q B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMP4 q A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMP5 X nor q VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMN3 X nor vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMN4 X B s VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18
XMN5 s A vgndv VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.18

* output clamp, on while asleep
XMPC X SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25

* footer, nine fingers at a sleep point
XMF1 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF2 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF3 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF4 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF5 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF6 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF7 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF8 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMF9 vgndv SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
