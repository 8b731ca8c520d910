* sleep ports in any case, a footer and a header, a pull-up and a pull-down that are on while
* asleep and so are logic, and a local subcircuit
.subckt inner A Y VGND VNB
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
.subckt sleep_ports A Sleep_B sleep VGND VNB VPB VPWR Y
XMP Y A vpwrv VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.25
XMH vpwrv sleep VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMF vgndv Sleep_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMS vgndv sleepy VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.18
XMU Y SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.25
XMD Y Sleep VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X1 A Y vgndv VNB inner
.ends
