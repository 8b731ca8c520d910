Leakage of every input state asleep and awake, beside the nearest kit cell

* Every state is its own instance with its own VPWR and VPB sources, and its
* leakage is vdd x (current out of both). Outputs have no load, so a sleeping
* output floats unless a clamp holds it. Inputs are tied to hi or 0, and a cell
* with both SLEEP and SLEEP_B gets only the legal pairs.
vhi hi 0 {vdd}
vsupply vdd 0 {vdd}

* rc_invf_1 (A SLEEP_B VGND VNB VPB VPWR Y)
xrc_invf_1_sleep_a0 0  0  0 0 vpb_rc_invf_1_sleep_a0 vpwr_rc_invf_1_sleep_a0 y_rc_invf_1_sleep_a0 rc_invf_1
xrc_invf_1_sleep_a1 hi 0  0 0 vpb_rc_invf_1_sleep_a1 vpwr_rc_invf_1_sleep_a1 y_rc_invf_1_sleep_a1 rc_invf_1
xrc_invf_1_awake_a0 0  hi 0 0 vpb_rc_invf_1_awake_a0 vpwr_rc_invf_1_awake_a0 y_rc_invf_1_awake_a0 rc_invf_1
xrc_invf_1_awake_a1 hi hi 0 0 vpb_rc_invf_1_awake_a1 vpwr_rc_invf_1_awake_a1 y_rc_invf_1_awake_a1 rc_invf_1
vpwr_rc_invf_1_sleep_a0 vpwr_rc_invf_1_sleep_a0 0 {vdd}
vpb_rc_invf_1_sleep_a0 vpb_rc_invf_1_sleep_a0 0 {vdd}
vpwr_rc_invf_1_sleep_a1 vpwr_rc_invf_1_sleep_a1 0 {vdd}
vpb_rc_invf_1_sleep_a1 vpb_rc_invf_1_sleep_a1 0 {vdd}
vpwr_rc_invf_1_awake_a0 vpwr_rc_invf_1_awake_a0 0 {vdd}
vpb_rc_invf_1_awake_a0 vpb_rc_invf_1_awake_a0 0 {vdd}
vpwr_rc_invf_1_awake_a1 vpwr_rc_invf_1_awake_a1 0 {vdd}
vpb_rc_invf_1_awake_a1 vpb_rc_invf_1_awake_a1 0 {vdd}

* sky130_fd_sc_hd__inv_1 (A VGND VNB VPB VPWR Y)
xinv_1_a0 0  0 0 vpb_inv_1_a0 vpwr_inv_1_a0 y_inv_1_a0 sky130_fd_sc_hd__inv_1
xinv_1_a1 hi 0 0 vpb_inv_1_a1 vpwr_inv_1_a1 y_inv_1_a1 sky130_fd_sc_hd__inv_1
vpwr_inv_1_a0 vpwr_inv_1_a0 0 {vdd}
vpb_inv_1_a0 vpb_inv_1_a0 0 {vdd}
vpwr_inv_1_a1 vpwr_inv_1_a1 0 {vdd}
vpb_inv_1_a1 vpb_inv_1_a1 0 {vdd}

* rc_xor2f_1 (A B SLEEP_B VGND VNB VPB VPWR X)
xrc_xor2f_1_sleep_a0b0 0  0  0  0 0 vpb_rc_xor2f_1_sleep_a0b0 vpwr_rc_xor2f_1_sleep_a0b0 x_rc_xor2f_1_sleep_a0b0 rc_xor2f_1
xrc_xor2f_1_sleep_a0b1 0  hi 0  0 0 vpb_rc_xor2f_1_sleep_a0b1 vpwr_rc_xor2f_1_sleep_a0b1 x_rc_xor2f_1_sleep_a0b1 rc_xor2f_1
xrc_xor2f_1_sleep_a1b0 hi 0  0  0 0 vpb_rc_xor2f_1_sleep_a1b0 vpwr_rc_xor2f_1_sleep_a1b0 x_rc_xor2f_1_sleep_a1b0 rc_xor2f_1
xrc_xor2f_1_sleep_a1b1 hi hi 0  0 0 vpb_rc_xor2f_1_sleep_a1b1 vpwr_rc_xor2f_1_sleep_a1b1 x_rc_xor2f_1_sleep_a1b1 rc_xor2f_1
xrc_xor2f_1_awake_a0b0 0  0  hi 0 0 vpb_rc_xor2f_1_awake_a0b0 vpwr_rc_xor2f_1_awake_a0b0 x_rc_xor2f_1_awake_a0b0 rc_xor2f_1
xrc_xor2f_1_awake_a0b1 0  hi hi 0 0 vpb_rc_xor2f_1_awake_a0b1 vpwr_rc_xor2f_1_awake_a0b1 x_rc_xor2f_1_awake_a0b1 rc_xor2f_1
xrc_xor2f_1_awake_a1b0 hi 0  hi 0 0 vpb_rc_xor2f_1_awake_a1b0 vpwr_rc_xor2f_1_awake_a1b0 x_rc_xor2f_1_awake_a1b0 rc_xor2f_1
xrc_xor2f_1_awake_a1b1 hi hi hi 0 0 vpb_rc_xor2f_1_awake_a1b1 vpwr_rc_xor2f_1_awake_a1b1 x_rc_xor2f_1_awake_a1b1 rc_xor2f_1
vpwr_rc_xor2f_1_sleep_a0b0 vpwr_rc_xor2f_1_sleep_a0b0 0 {vdd}
vpb_rc_xor2f_1_sleep_a0b0 vpb_rc_xor2f_1_sleep_a0b0 0 {vdd}
vpwr_rc_xor2f_1_sleep_a0b1 vpwr_rc_xor2f_1_sleep_a0b1 0 {vdd}
vpb_rc_xor2f_1_sleep_a0b1 vpb_rc_xor2f_1_sleep_a0b1 0 {vdd}
vpwr_rc_xor2f_1_sleep_a1b0 vpwr_rc_xor2f_1_sleep_a1b0 0 {vdd}
vpb_rc_xor2f_1_sleep_a1b0 vpb_rc_xor2f_1_sleep_a1b0 0 {vdd}
vpwr_rc_xor2f_1_sleep_a1b1 vpwr_rc_xor2f_1_sleep_a1b1 0 {vdd}
vpb_rc_xor2f_1_sleep_a1b1 vpb_rc_xor2f_1_sleep_a1b1 0 {vdd}
vpwr_rc_xor2f_1_awake_a0b0 vpwr_rc_xor2f_1_awake_a0b0 0 {vdd}
vpb_rc_xor2f_1_awake_a0b0 vpb_rc_xor2f_1_awake_a0b0 0 {vdd}
vpwr_rc_xor2f_1_awake_a0b1 vpwr_rc_xor2f_1_awake_a0b1 0 {vdd}
vpb_rc_xor2f_1_awake_a0b1 vpb_rc_xor2f_1_awake_a0b1 0 {vdd}
vpwr_rc_xor2f_1_awake_a1b0 vpwr_rc_xor2f_1_awake_a1b0 0 {vdd}
vpb_rc_xor2f_1_awake_a1b0 vpb_rc_xor2f_1_awake_a1b0 0 {vdd}
vpwr_rc_xor2f_1_awake_a1b1 vpwr_rc_xor2f_1_awake_a1b1 0 {vdd}
vpb_rc_xor2f_1_awake_a1b1 vpb_rc_xor2f_1_awake_a1b1 0 {vdd}

* sky130_fd_sc_hd__xor2_1 (A B VGND VNB VPB VPWR X)
xxor2_1_a0b0 0  0  0 0 vpb_xor2_1_a0b0 vpwr_xor2_1_a0b0 x_xor2_1_a0b0 sky130_fd_sc_hd__xor2_1
xxor2_1_a0b1 0  hi 0 0 vpb_xor2_1_a0b1 vpwr_xor2_1_a0b1 x_xor2_1_a0b1 sky130_fd_sc_hd__xor2_1
xxor2_1_a1b0 hi 0  0 0 vpb_xor2_1_a1b0 vpwr_xor2_1_a1b0 x_xor2_1_a1b0 sky130_fd_sc_hd__xor2_1
xxor2_1_a1b1 hi hi 0 0 vpb_xor2_1_a1b1 vpwr_xor2_1_a1b1 x_xor2_1_a1b1 sky130_fd_sc_hd__xor2_1
vpwr_xor2_1_a0b0 vpwr_xor2_1_a0b0 0 {vdd}
vpb_xor2_1_a0b0 vpb_xor2_1_a0b0 0 {vdd}
vpwr_xor2_1_a0b1 vpwr_xor2_1_a0b1 0 {vdd}
vpb_xor2_1_a0b1 vpb_xor2_1_a0b1 0 {vdd}
vpwr_xor2_1_a1b0 vpwr_xor2_1_a1b0 0 {vdd}
vpb_xor2_1_a1b0 vpb_xor2_1_a1b0 0 {vdd}
vpwr_xor2_1_a1b1 vpwr_xor2_1_a1b1 0 {vdd}
vpb_xor2_1_a1b1 vpb_xor2_1_a1b1 0 {vdd}

* rc_mux2fh_1 (A0 A1 S SLEEP SLEEP_B VGND VNB VPB VPWR X), asleep with SLEEP high and SLEEP_B low
xrc_mux2fh_1_sleep_a00a10s0 0  0  0  hi 0  0 0 vpb_rc_mux2fh_1_sleep_a00a10s0 vpwr_rc_mux2fh_1_sleep_a00a10s0 x_rc_mux2fh_1_sleep_a00a10s0 rc_mux2fh_1
xrc_mux2fh_1_sleep_a00a10s1 0  0  hi hi 0  0 0 vpb_rc_mux2fh_1_sleep_a00a10s1 vpwr_rc_mux2fh_1_sleep_a00a10s1 x_rc_mux2fh_1_sleep_a00a10s1 rc_mux2fh_1
xrc_mux2fh_1_sleep_a00a11s0 0  hi 0  hi 0  0 0 vpb_rc_mux2fh_1_sleep_a00a11s0 vpwr_rc_mux2fh_1_sleep_a00a11s0 x_rc_mux2fh_1_sleep_a00a11s0 rc_mux2fh_1
xrc_mux2fh_1_sleep_a00a11s1 0  hi hi hi 0  0 0 vpb_rc_mux2fh_1_sleep_a00a11s1 vpwr_rc_mux2fh_1_sleep_a00a11s1 x_rc_mux2fh_1_sleep_a00a11s1 rc_mux2fh_1
xrc_mux2fh_1_sleep_a01a10s0 hi 0  0  hi 0  0 0 vpb_rc_mux2fh_1_sleep_a01a10s0 vpwr_rc_mux2fh_1_sleep_a01a10s0 x_rc_mux2fh_1_sleep_a01a10s0 rc_mux2fh_1
xrc_mux2fh_1_sleep_a01a10s1 hi 0  hi hi 0  0 0 vpb_rc_mux2fh_1_sleep_a01a10s1 vpwr_rc_mux2fh_1_sleep_a01a10s1 x_rc_mux2fh_1_sleep_a01a10s1 rc_mux2fh_1
xrc_mux2fh_1_sleep_a01a11s0 hi hi 0  hi 0  0 0 vpb_rc_mux2fh_1_sleep_a01a11s0 vpwr_rc_mux2fh_1_sleep_a01a11s0 x_rc_mux2fh_1_sleep_a01a11s0 rc_mux2fh_1
xrc_mux2fh_1_sleep_a01a11s1 hi hi hi hi 0  0 0 vpb_rc_mux2fh_1_sleep_a01a11s1 vpwr_rc_mux2fh_1_sleep_a01a11s1 x_rc_mux2fh_1_sleep_a01a11s1 rc_mux2fh_1
xrc_mux2fh_1_awake_a00a10s0 0  0  0  0  hi 0 0 vpb_rc_mux2fh_1_awake_a00a10s0 vpwr_rc_mux2fh_1_awake_a00a10s0 x_rc_mux2fh_1_awake_a00a10s0 rc_mux2fh_1
xrc_mux2fh_1_awake_a00a10s1 0  0  hi 0  hi 0 0 vpb_rc_mux2fh_1_awake_a00a10s1 vpwr_rc_mux2fh_1_awake_a00a10s1 x_rc_mux2fh_1_awake_a00a10s1 rc_mux2fh_1
xrc_mux2fh_1_awake_a00a11s0 0  hi 0  0  hi 0 0 vpb_rc_mux2fh_1_awake_a00a11s0 vpwr_rc_mux2fh_1_awake_a00a11s0 x_rc_mux2fh_1_awake_a00a11s0 rc_mux2fh_1
xrc_mux2fh_1_awake_a00a11s1 0  hi hi 0  hi 0 0 vpb_rc_mux2fh_1_awake_a00a11s1 vpwr_rc_mux2fh_1_awake_a00a11s1 x_rc_mux2fh_1_awake_a00a11s1 rc_mux2fh_1
xrc_mux2fh_1_awake_a01a10s0 hi 0  0  0  hi 0 0 vpb_rc_mux2fh_1_awake_a01a10s0 vpwr_rc_mux2fh_1_awake_a01a10s0 x_rc_mux2fh_1_awake_a01a10s0 rc_mux2fh_1
xrc_mux2fh_1_awake_a01a10s1 hi 0  hi 0  hi 0 0 vpb_rc_mux2fh_1_awake_a01a10s1 vpwr_rc_mux2fh_1_awake_a01a10s1 x_rc_mux2fh_1_awake_a01a10s1 rc_mux2fh_1
xrc_mux2fh_1_awake_a01a11s0 hi hi 0  0  hi 0 0 vpb_rc_mux2fh_1_awake_a01a11s0 vpwr_rc_mux2fh_1_awake_a01a11s0 x_rc_mux2fh_1_awake_a01a11s0 rc_mux2fh_1
xrc_mux2fh_1_awake_a01a11s1 hi hi hi 0  hi 0 0 vpb_rc_mux2fh_1_awake_a01a11s1 vpwr_rc_mux2fh_1_awake_a01a11s1 x_rc_mux2fh_1_awake_a01a11s1 rc_mux2fh_1
vpwr_rc_mux2fh_1_sleep_a00a10s0 vpwr_rc_mux2fh_1_sleep_a00a10s0 0 {vdd}
vpb_rc_mux2fh_1_sleep_a00a10s0 vpb_rc_mux2fh_1_sleep_a00a10s0 0 {vdd}
vpwr_rc_mux2fh_1_sleep_a00a10s1 vpwr_rc_mux2fh_1_sleep_a00a10s1 0 {vdd}
vpb_rc_mux2fh_1_sleep_a00a10s1 vpb_rc_mux2fh_1_sleep_a00a10s1 0 {vdd}
vpwr_rc_mux2fh_1_sleep_a00a11s0 vpwr_rc_mux2fh_1_sleep_a00a11s0 0 {vdd}
vpb_rc_mux2fh_1_sleep_a00a11s0 vpb_rc_mux2fh_1_sleep_a00a11s0 0 {vdd}
vpwr_rc_mux2fh_1_sleep_a00a11s1 vpwr_rc_mux2fh_1_sleep_a00a11s1 0 {vdd}
vpb_rc_mux2fh_1_sleep_a00a11s1 vpb_rc_mux2fh_1_sleep_a00a11s1 0 {vdd}
vpwr_rc_mux2fh_1_sleep_a01a10s0 vpwr_rc_mux2fh_1_sleep_a01a10s0 0 {vdd}
vpb_rc_mux2fh_1_sleep_a01a10s0 vpb_rc_mux2fh_1_sleep_a01a10s0 0 {vdd}
vpwr_rc_mux2fh_1_sleep_a01a10s1 vpwr_rc_mux2fh_1_sleep_a01a10s1 0 {vdd}
vpb_rc_mux2fh_1_sleep_a01a10s1 vpb_rc_mux2fh_1_sleep_a01a10s1 0 {vdd}
vpwr_rc_mux2fh_1_sleep_a01a11s0 vpwr_rc_mux2fh_1_sleep_a01a11s0 0 {vdd}
vpb_rc_mux2fh_1_sleep_a01a11s0 vpb_rc_mux2fh_1_sleep_a01a11s0 0 {vdd}
vpwr_rc_mux2fh_1_sleep_a01a11s1 vpwr_rc_mux2fh_1_sleep_a01a11s1 0 {vdd}
vpb_rc_mux2fh_1_sleep_a01a11s1 vpb_rc_mux2fh_1_sleep_a01a11s1 0 {vdd}
vpwr_rc_mux2fh_1_awake_a00a10s0 vpwr_rc_mux2fh_1_awake_a00a10s0 0 {vdd}
vpb_rc_mux2fh_1_awake_a00a10s0 vpb_rc_mux2fh_1_awake_a00a10s0 0 {vdd}
vpwr_rc_mux2fh_1_awake_a00a10s1 vpwr_rc_mux2fh_1_awake_a00a10s1 0 {vdd}
vpb_rc_mux2fh_1_awake_a00a10s1 vpb_rc_mux2fh_1_awake_a00a10s1 0 {vdd}
vpwr_rc_mux2fh_1_awake_a00a11s0 vpwr_rc_mux2fh_1_awake_a00a11s0 0 {vdd}
vpb_rc_mux2fh_1_awake_a00a11s0 vpb_rc_mux2fh_1_awake_a00a11s0 0 {vdd}
vpwr_rc_mux2fh_1_awake_a00a11s1 vpwr_rc_mux2fh_1_awake_a00a11s1 0 {vdd}
vpb_rc_mux2fh_1_awake_a00a11s1 vpb_rc_mux2fh_1_awake_a00a11s1 0 {vdd}
vpwr_rc_mux2fh_1_awake_a01a10s0 vpwr_rc_mux2fh_1_awake_a01a10s0 0 {vdd}
vpb_rc_mux2fh_1_awake_a01a10s0 vpb_rc_mux2fh_1_awake_a01a10s0 0 {vdd}
vpwr_rc_mux2fh_1_awake_a01a10s1 vpwr_rc_mux2fh_1_awake_a01a10s1 0 {vdd}
vpb_rc_mux2fh_1_awake_a01a10s1 vpb_rc_mux2fh_1_awake_a01a10s1 0 {vdd}
vpwr_rc_mux2fh_1_awake_a01a11s0 vpwr_rc_mux2fh_1_awake_a01a11s0 0 {vdd}
vpb_rc_mux2fh_1_awake_a01a11s0 vpb_rc_mux2fh_1_awake_a01a11s0 0 {vdd}
vpwr_rc_mux2fh_1_awake_a01a11s1 vpwr_rc_mux2fh_1_awake_a01a11s1 0 {vdd}
vpb_rc_mux2fh_1_awake_a01a11s1 vpb_rc_mux2fh_1_awake_a01a11s1 0 {vdd}

* sky130_fd_sc_hd__mux2_1 (A0 A1 S VGND VNB VPB VPWR X)
xmux2_1_a00a10s0 0  0  0  0 0 vpb_mux2_1_a00a10s0 vpwr_mux2_1_a00a10s0 x_mux2_1_a00a10s0 sky130_fd_sc_hd__mux2_1
xmux2_1_a00a10s1 0  0  hi 0 0 vpb_mux2_1_a00a10s1 vpwr_mux2_1_a00a10s1 x_mux2_1_a00a10s1 sky130_fd_sc_hd__mux2_1
xmux2_1_a00a11s0 0  hi 0  0 0 vpb_mux2_1_a00a11s0 vpwr_mux2_1_a00a11s0 x_mux2_1_a00a11s0 sky130_fd_sc_hd__mux2_1
xmux2_1_a00a11s1 0  hi hi 0 0 vpb_mux2_1_a00a11s1 vpwr_mux2_1_a00a11s1 x_mux2_1_a00a11s1 sky130_fd_sc_hd__mux2_1
xmux2_1_a01a10s0 hi 0  0  0 0 vpb_mux2_1_a01a10s0 vpwr_mux2_1_a01a10s0 x_mux2_1_a01a10s0 sky130_fd_sc_hd__mux2_1
xmux2_1_a01a10s1 hi 0  hi 0 0 vpb_mux2_1_a01a10s1 vpwr_mux2_1_a01a10s1 x_mux2_1_a01a10s1 sky130_fd_sc_hd__mux2_1
xmux2_1_a01a11s0 hi hi 0  0 0 vpb_mux2_1_a01a11s0 vpwr_mux2_1_a01a11s0 x_mux2_1_a01a11s0 sky130_fd_sc_hd__mux2_1
xmux2_1_a01a11s1 hi hi hi 0 0 vpb_mux2_1_a01a11s1 vpwr_mux2_1_a01a11s1 x_mux2_1_a01a11s1 sky130_fd_sc_hd__mux2_1
vpwr_mux2_1_a00a10s0 vpwr_mux2_1_a00a10s0 0 {vdd}
vpb_mux2_1_a00a10s0 vpb_mux2_1_a00a10s0 0 {vdd}
vpwr_mux2_1_a00a10s1 vpwr_mux2_1_a00a10s1 0 {vdd}
vpb_mux2_1_a00a10s1 vpb_mux2_1_a00a10s1 0 {vdd}
vpwr_mux2_1_a00a11s0 vpwr_mux2_1_a00a11s0 0 {vdd}
vpb_mux2_1_a00a11s0 vpb_mux2_1_a00a11s0 0 {vdd}
vpwr_mux2_1_a00a11s1 vpwr_mux2_1_a00a11s1 0 {vdd}
vpb_mux2_1_a00a11s1 vpb_mux2_1_a00a11s1 0 {vdd}
vpwr_mux2_1_a01a10s0 vpwr_mux2_1_a01a10s0 0 {vdd}
vpb_mux2_1_a01a10s0 vpb_mux2_1_a01a10s0 0 {vdd}
vpwr_mux2_1_a01a10s1 vpwr_mux2_1_a01a10s1 0 {vdd}
vpb_mux2_1_a01a10s1 vpb_mux2_1_a01a10s1 0 {vdd}
vpwr_mux2_1_a01a11s0 vpwr_mux2_1_a01a11s0 0 {vdd}
vpb_mux2_1_a01a11s0 vpb_mux2_1_a01a11s0 0 {vdd}
vpwr_mux2_1_a01a11s1 vpwr_mux2_1_a01a11s1 0 {vdd}
vpb_mux2_1_a01a11s1 vpb_mux2_1_a01a11s1 0 {vdd}

.control
set num_threads=1
op
set numdgt=15
let pw = 1e12*v(vdd)
print v(vdd)

* rc_invf_1 against inv_1
let rc_invf_1_sleep_a0_pw = -pw*(i(vpwr_rc_invf_1_sleep_a0) + i(vpb_rc_invf_1_sleep_a0))
let rc_invf_1_sleep_a1_pw = -pw*(i(vpwr_rc_invf_1_sleep_a1) + i(vpb_rc_invf_1_sleep_a1))
let rc_invf_1_awake_a0_pw = -pw*(i(vpwr_rc_invf_1_awake_a0) + i(vpb_rc_invf_1_awake_a0))
let rc_invf_1_awake_a1_pw = -pw*(i(vpwr_rc_invf_1_awake_a1) + i(vpb_rc_invf_1_awake_a1))
let inv_1_a0_pw = -pw*(i(vpwr_inv_1_a0) + i(vpb_inv_1_a0))
let inv_1_a1_pw = -pw*(i(vpwr_inv_1_a1) + i(vpb_inv_1_a1))

* vector(n) starts as 0 to n-1, so every element must be set
let sleep = vector(2)
let sleep[0] = rc_invf_1_sleep_a0_pw
let sleep[1] = rc_invf_1_sleep_a1_pw
let awake = vector(2)
let awake[0] = rc_invf_1_awake_a0_pw
let awake[1] = rc_invf_1_awake_a1_pw
let kit = vector(2)
let kit[0] = inv_1_a0_pw
let kit[1] = inv_1_a1_pw

let rc_invf_1_sleep_worst_pw = vecmax(sleep)
let rc_invf_1_sleep_mean_pw = mean(sleep)
let rc_invf_1_awake_worst_pw = vecmax(awake)
let rc_invf_1_awake_mean_pw = mean(awake)
let inv_1_worst_pw = vecmax(kit)
let sleep_kit_ratio = rc_invf_1_sleep_worst_pw/inv_1_worst_pw
let awake_kit_ratio = rc_invf_1_awake_worst_pw/inv_1_worst_pw
let active_sleep_ratio = rc_invf_1_awake_mean_pw/rc_invf_1_sleep_mean_pw

print rc_invf_1_sleep_a0_pw rc_invf_1_sleep_a1_pw rc_invf_1_sleep_worst_pw rc_invf_1_sleep_mean_pw
print rc_invf_1_awake_a0_pw rc_invf_1_awake_a1_pw rc_invf_1_awake_worst_pw rc_invf_1_awake_mean_pw
print inv_1_a0_pw inv_1_a1_pw inv_1_worst_pw
print v(y_rc_invf_1_sleep_a0) v(xrc_invf_1_sleep_a0.vgndv)
print v(y_rc_invf_1_sleep_a1) v(xrc_invf_1_sleep_a1.vgndv)
print sleep_kit_ratio awake_kit_ratio active_sleep_ratio

* rc_xor2f_1 against xor2_1
let rc_xor2f_1_sleep_a0b0_pw = -pw*(i(vpwr_rc_xor2f_1_sleep_a0b0) + i(vpb_rc_xor2f_1_sleep_a0b0))
let rc_xor2f_1_sleep_a0b1_pw = -pw*(i(vpwr_rc_xor2f_1_sleep_a0b1) + i(vpb_rc_xor2f_1_sleep_a0b1))
let rc_xor2f_1_sleep_a1b0_pw = -pw*(i(vpwr_rc_xor2f_1_sleep_a1b0) + i(vpb_rc_xor2f_1_sleep_a1b0))
let rc_xor2f_1_sleep_a1b1_pw = -pw*(i(vpwr_rc_xor2f_1_sleep_a1b1) + i(vpb_rc_xor2f_1_sleep_a1b1))
let rc_xor2f_1_awake_a0b0_pw = -pw*(i(vpwr_rc_xor2f_1_awake_a0b0) + i(vpb_rc_xor2f_1_awake_a0b0))
let rc_xor2f_1_awake_a0b1_pw = -pw*(i(vpwr_rc_xor2f_1_awake_a0b1) + i(vpb_rc_xor2f_1_awake_a0b1))
let rc_xor2f_1_awake_a1b0_pw = -pw*(i(vpwr_rc_xor2f_1_awake_a1b0) + i(vpb_rc_xor2f_1_awake_a1b0))
let rc_xor2f_1_awake_a1b1_pw = -pw*(i(vpwr_rc_xor2f_1_awake_a1b1) + i(vpb_rc_xor2f_1_awake_a1b1))
let xor2_1_a0b0_pw = -pw*(i(vpwr_xor2_1_a0b0) + i(vpb_xor2_1_a0b0))
let xor2_1_a0b1_pw = -pw*(i(vpwr_xor2_1_a0b1) + i(vpb_xor2_1_a0b1))
let xor2_1_a1b0_pw = -pw*(i(vpwr_xor2_1_a1b0) + i(vpb_xor2_1_a1b0))
let xor2_1_a1b1_pw = -pw*(i(vpwr_xor2_1_a1b1) + i(vpb_xor2_1_a1b1))

let sleep = vector(4)
let sleep[0] = rc_xor2f_1_sleep_a0b0_pw
let sleep[1] = rc_xor2f_1_sleep_a0b1_pw
let sleep[2] = rc_xor2f_1_sleep_a1b0_pw
let sleep[3] = rc_xor2f_1_sleep_a1b1_pw
let awake = vector(4)
let awake[0] = rc_xor2f_1_awake_a0b0_pw
let awake[1] = rc_xor2f_1_awake_a0b1_pw
let awake[2] = rc_xor2f_1_awake_a1b0_pw
let awake[3] = rc_xor2f_1_awake_a1b1_pw
let kit = vector(4)
let kit[0] = xor2_1_a0b0_pw
let kit[1] = xor2_1_a0b1_pw
let kit[2] = xor2_1_a1b0_pw
let kit[3] = xor2_1_a1b1_pw

let rc_xor2f_1_sleep_worst_pw = vecmax(sleep)
let rc_xor2f_1_sleep_mean_pw = mean(sleep)
let rc_xor2f_1_awake_worst_pw = vecmax(awake)
let rc_xor2f_1_awake_mean_pw = mean(awake)
let xor2_1_worst_pw = vecmax(kit)
let sleep_kit_ratio = rc_xor2f_1_sleep_worst_pw/xor2_1_worst_pw
let awake_kit_ratio = rc_xor2f_1_awake_worst_pw/xor2_1_worst_pw
let active_sleep_ratio = rc_xor2f_1_awake_mean_pw/rc_xor2f_1_sleep_mean_pw

print rc_xor2f_1_sleep_a0b0_pw rc_xor2f_1_sleep_a0b1_pw rc_xor2f_1_sleep_a1b0_pw rc_xor2f_1_sleep_a1b1_pw rc_xor2f_1_sleep_worst_pw rc_xor2f_1_sleep_mean_pw
print rc_xor2f_1_awake_a0b0_pw rc_xor2f_1_awake_a0b1_pw rc_xor2f_1_awake_a1b0_pw rc_xor2f_1_awake_a1b1_pw rc_xor2f_1_awake_worst_pw rc_xor2f_1_awake_mean_pw
print xor2_1_a0b0_pw xor2_1_a0b1_pw xor2_1_a1b0_pw xor2_1_a1b1_pw xor2_1_worst_pw
print v(x_rc_xor2f_1_sleep_a0b0) v(xrc_xor2f_1_sleep_a0b0.vgndv) v(xrc_xor2f_1_sleep_a0b0.nor)
print v(x_rc_xor2f_1_sleep_a0b1) v(xrc_xor2f_1_sleep_a0b1.vgndv) v(xrc_xor2f_1_sleep_a0b1.nor)
print v(x_rc_xor2f_1_sleep_a1b0) v(xrc_xor2f_1_sleep_a1b0.vgndv) v(xrc_xor2f_1_sleep_a1b0.nor)
print v(x_rc_xor2f_1_sleep_a1b1) v(xrc_xor2f_1_sleep_a1b1.vgndv) v(xrc_xor2f_1_sleep_a1b1.nor)
print sleep_kit_ratio awake_kit_ratio active_sleep_ratio
* rc_mux2fh_1 against mux2_1
let rc_mux2fh_1_sleep_a00a10s0_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a00a10s0) + i(vpb_rc_mux2fh_1_sleep_a00a10s0))
let rc_mux2fh_1_sleep_a00a10s1_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a00a10s1) + i(vpb_rc_mux2fh_1_sleep_a00a10s1))
let rc_mux2fh_1_sleep_a00a11s0_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a00a11s0) + i(vpb_rc_mux2fh_1_sleep_a00a11s0))
let rc_mux2fh_1_sleep_a00a11s1_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a00a11s1) + i(vpb_rc_mux2fh_1_sleep_a00a11s1))
let rc_mux2fh_1_sleep_a01a10s0_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a01a10s0) + i(vpb_rc_mux2fh_1_sleep_a01a10s0))
let rc_mux2fh_1_sleep_a01a10s1_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a01a10s1) + i(vpb_rc_mux2fh_1_sleep_a01a10s1))
let rc_mux2fh_1_sleep_a01a11s0_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a01a11s0) + i(vpb_rc_mux2fh_1_sleep_a01a11s0))
let rc_mux2fh_1_sleep_a01a11s1_pw = -pw*(i(vpwr_rc_mux2fh_1_sleep_a01a11s1) + i(vpb_rc_mux2fh_1_sleep_a01a11s1))
let rc_mux2fh_1_awake_a00a10s0_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a00a10s0) + i(vpb_rc_mux2fh_1_awake_a00a10s0))
let rc_mux2fh_1_awake_a00a10s1_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a00a10s1) + i(vpb_rc_mux2fh_1_awake_a00a10s1))
let rc_mux2fh_1_awake_a00a11s0_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a00a11s0) + i(vpb_rc_mux2fh_1_awake_a00a11s0))
let rc_mux2fh_1_awake_a00a11s1_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a00a11s1) + i(vpb_rc_mux2fh_1_awake_a00a11s1))
let rc_mux2fh_1_awake_a01a10s0_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a01a10s0) + i(vpb_rc_mux2fh_1_awake_a01a10s0))
let rc_mux2fh_1_awake_a01a10s1_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a01a10s1) + i(vpb_rc_mux2fh_1_awake_a01a10s1))
let rc_mux2fh_1_awake_a01a11s0_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a01a11s0) + i(vpb_rc_mux2fh_1_awake_a01a11s0))
let rc_mux2fh_1_awake_a01a11s1_pw = -pw*(i(vpwr_rc_mux2fh_1_awake_a01a11s1) + i(vpb_rc_mux2fh_1_awake_a01a11s1))
let mux2_1_a00a10s0_pw = -pw*(i(vpwr_mux2_1_a00a10s0) + i(vpb_mux2_1_a00a10s0))
let mux2_1_a00a10s1_pw = -pw*(i(vpwr_mux2_1_a00a10s1) + i(vpb_mux2_1_a00a10s1))
let mux2_1_a00a11s0_pw = -pw*(i(vpwr_mux2_1_a00a11s0) + i(vpb_mux2_1_a00a11s0))
let mux2_1_a00a11s1_pw = -pw*(i(vpwr_mux2_1_a00a11s1) + i(vpb_mux2_1_a00a11s1))
let mux2_1_a01a10s0_pw = -pw*(i(vpwr_mux2_1_a01a10s0) + i(vpb_mux2_1_a01a10s0))
let mux2_1_a01a10s1_pw = -pw*(i(vpwr_mux2_1_a01a10s1) + i(vpb_mux2_1_a01a10s1))
let mux2_1_a01a11s0_pw = -pw*(i(vpwr_mux2_1_a01a11s0) + i(vpb_mux2_1_a01a11s0))
let mux2_1_a01a11s1_pw = -pw*(i(vpwr_mux2_1_a01a11s1) + i(vpb_mux2_1_a01a11s1))

let sleep = vector(8)
let sleep[0] = rc_mux2fh_1_sleep_a00a10s0_pw
let sleep[1] = rc_mux2fh_1_sleep_a00a10s1_pw
let sleep[2] = rc_mux2fh_1_sleep_a00a11s0_pw
let sleep[3] = rc_mux2fh_1_sleep_a00a11s1_pw
let sleep[4] = rc_mux2fh_1_sleep_a01a10s0_pw
let sleep[5] = rc_mux2fh_1_sleep_a01a10s1_pw
let sleep[6] = rc_mux2fh_1_sleep_a01a11s0_pw
let sleep[7] = rc_mux2fh_1_sleep_a01a11s1_pw
let awake = vector(8)
let awake[0] = rc_mux2fh_1_awake_a00a10s0_pw
let awake[1] = rc_mux2fh_1_awake_a00a10s1_pw
let awake[2] = rc_mux2fh_1_awake_a00a11s0_pw
let awake[3] = rc_mux2fh_1_awake_a00a11s1_pw
let awake[4] = rc_mux2fh_1_awake_a01a10s0_pw
let awake[5] = rc_mux2fh_1_awake_a01a10s1_pw
let awake[6] = rc_mux2fh_1_awake_a01a11s0_pw
let awake[7] = rc_mux2fh_1_awake_a01a11s1_pw
let kit = vector(8)
let kit[0] = mux2_1_a00a10s0_pw
let kit[1] = mux2_1_a00a10s1_pw
let kit[2] = mux2_1_a00a11s0_pw
let kit[3] = mux2_1_a00a11s1_pw
let kit[4] = mux2_1_a01a10s0_pw
let kit[5] = mux2_1_a01a10s1_pw
let kit[6] = mux2_1_a01a11s0_pw
let kit[7] = mux2_1_a01a11s1_pw

let rc_mux2fh_1_sleep_worst_pw = vecmax(sleep)
let rc_mux2fh_1_sleep_mean_pw = mean(sleep)
let rc_mux2fh_1_awake_worst_pw = vecmax(awake)
let rc_mux2fh_1_awake_mean_pw = mean(awake)
let mux2_1_worst_pw = vecmax(kit)
let sleep_kit_ratio = rc_mux2fh_1_sleep_worst_pw/mux2_1_worst_pw
let awake_kit_ratio = rc_mux2fh_1_awake_worst_pw/mux2_1_worst_pw
let active_sleep_ratio = rc_mux2fh_1_awake_mean_pw/rc_mux2fh_1_sleep_mean_pw

print rc_mux2fh_1_sleep_a00a10s0_pw rc_mux2fh_1_sleep_a00a10s1_pw rc_mux2fh_1_sleep_a00a11s0_pw rc_mux2fh_1_sleep_a00a11s1_pw rc_mux2fh_1_sleep_a01a10s0_pw rc_mux2fh_1_sleep_a01a10s1_pw rc_mux2fh_1_sleep_a01a11s0_pw rc_mux2fh_1_sleep_a01a11s1_pw rc_mux2fh_1_sleep_worst_pw rc_mux2fh_1_sleep_mean_pw
print rc_mux2fh_1_awake_a00a10s0_pw rc_mux2fh_1_awake_a00a10s1_pw rc_mux2fh_1_awake_a00a11s0_pw rc_mux2fh_1_awake_a00a11s1_pw rc_mux2fh_1_awake_a01a10s0_pw rc_mux2fh_1_awake_a01a10s1_pw rc_mux2fh_1_awake_a01a11s0_pw rc_mux2fh_1_awake_a01a11s1_pw rc_mux2fh_1_awake_worst_pw rc_mux2fh_1_awake_mean_pw
print mux2_1_a00a10s0_pw mux2_1_a00a10s1_pw mux2_1_a00a11s0_pw mux2_1_a00a11s1_pw mux2_1_a01a10s0_pw mux2_1_a01a10s1_pw mux2_1_a01a11s0_pw mux2_1_a01a11s1_pw mux2_1_worst_pw
print v(x_rc_mux2fh_1_sleep_a00a10s0) v(xrc_mux2fh_1_sleep_a00a10s0.vgndv) v(xrc_mux2fh_1_sleep_a00a10s0.vpwrv)
print v(x_rc_mux2fh_1_sleep_a00a10s1) v(xrc_mux2fh_1_sleep_a00a10s1.vgndv) v(xrc_mux2fh_1_sleep_a00a10s1.vpwrv)
print v(x_rc_mux2fh_1_sleep_a00a11s0) v(xrc_mux2fh_1_sleep_a00a11s0.vgndv) v(xrc_mux2fh_1_sleep_a00a11s0.vpwrv)
print v(x_rc_mux2fh_1_sleep_a00a11s1) v(xrc_mux2fh_1_sleep_a00a11s1.vgndv) v(xrc_mux2fh_1_sleep_a00a11s1.vpwrv)
print v(x_rc_mux2fh_1_sleep_a01a10s0) v(xrc_mux2fh_1_sleep_a01a10s0.vgndv) v(xrc_mux2fh_1_sleep_a01a10s0.vpwrv)
print v(x_rc_mux2fh_1_sleep_a01a10s1) v(xrc_mux2fh_1_sleep_a01a10s1.vgndv) v(xrc_mux2fh_1_sleep_a01a10s1.vpwrv)
print v(x_rc_mux2fh_1_sleep_a01a11s0) v(xrc_mux2fh_1_sleep_a01a11s0.vgndv) v(xrc_mux2fh_1_sleep_a01a11s0.vpwrv)
print v(x_rc_mux2fh_1_sleep_a01a11s1) v(xrc_mux2fh_1_sleep_a01a11s1.vgndv) v(xrc_mux2fh_1_sleep_a01a11s1.vpwrv)
print sleep_kit_ratio awake_kit_ratio active_sleep_ratio
.endc
.end
