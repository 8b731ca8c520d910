* mux2_leak at tt: rc_mux2fh_1 asleep against sky130_fd_sc_hd__mux2_1 and against its header shorted
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15
.param vdd=1.8
.param vddh=1.95
.param vddl=1.2
.option itl1=2000
.include cell.spice
.include kit.spice
.include shorted.spice
.include probed.spice
vhi hi 0 {vdd}
vsupply vdd 0 {vdd}
xsleep_a00a10s0 0 0 0 hi 0 0 0 vpb_sleep_a00a10s0 vpwr_sleep_a00a10s0 x_sleep_a00a10s0 rc_mux2fh_1
xsleep_a00a10s1 0 0 hi hi 0 0 0 vpb_sleep_a00a10s1 vpwr_sleep_a00a10s1 x_sleep_a00a10s1 rc_mux2fh_1
xsleep_a00a11s0 0 hi 0 hi 0 0 0 vpb_sleep_a00a11s0 vpwr_sleep_a00a11s0 x_sleep_a00a11s0 rc_mux2fh_1
xsleep_a00a11s1 0 hi hi hi 0 0 0 vpb_sleep_a00a11s1 vpwr_sleep_a00a11s1 x_sleep_a00a11s1 rc_mux2fh_1
xsleep_a01a10s0 hi 0 0 hi 0 0 0 vpb_sleep_a01a10s0 vpwr_sleep_a01a10s0 x_sleep_a01a10s0 rc_mux2fh_1
xsleep_a01a10s1 hi 0 hi hi 0 0 0 vpb_sleep_a01a10s1 vpwr_sleep_a01a10s1 x_sleep_a01a10s1 rc_mux2fh_1
xsleep_a01a11s0 hi hi 0 hi 0 0 0 vpb_sleep_a01a11s0 vpwr_sleep_a01a11s0 x_sleep_a01a11s0 rc_mux2fh_1
xsleep_a01a11s1 hi hi hi hi 0 0 0 vpb_sleep_a01a11s1 vpwr_sleep_a01a11s1 x_sleep_a01a11s1 rc_mux2fh_1
xkit_a00a10s0 0 0 0 0 0 vpb_kit_a00a10s0 vpwr_kit_a00a10s0 x_kit_a00a10s0 sky130_fd_sc_hd__mux2_1
xkit_a00a10s1 0 0 hi 0 0 vpb_kit_a00a10s1 vpwr_kit_a00a10s1 x_kit_a00a10s1 sky130_fd_sc_hd__mux2_1
xkit_a00a11s0 0 hi 0 0 0 vpb_kit_a00a11s0 vpwr_kit_a00a11s0 x_kit_a00a11s0 sky130_fd_sc_hd__mux2_1
xkit_a00a11s1 0 hi hi 0 0 vpb_kit_a00a11s1 vpwr_kit_a00a11s1 x_kit_a00a11s1 sky130_fd_sc_hd__mux2_1
xkit_a01a10s0 hi 0 0 0 0 vpb_kit_a01a10s0 vpwr_kit_a01a10s0 x_kit_a01a10s0 sky130_fd_sc_hd__mux2_1
xkit_a01a10s1 hi 0 hi 0 0 vpb_kit_a01a10s1 vpwr_kit_a01a10s1 x_kit_a01a10s1 sky130_fd_sc_hd__mux2_1
xkit_a01a11s0 hi hi 0 0 0 vpb_kit_a01a11s0 vpwr_kit_a01a11s0 x_kit_a01a11s0 sky130_fd_sc_hd__mux2_1
xkit_a01a11s1 hi hi hi 0 0 vpb_kit_a01a11s1 vpwr_kit_a01a11s1 x_kit_a01a11s1 sky130_fd_sc_hd__mux2_1
xshorted_a01a10s0 hi 0 0 hi 0 0 0 vpb_shorted_a01a10s0 vpwr_shorted_a01a10s0 x_shorted_a01a10s0 rc_mux2fh_1_shorted
xprobed_a01a10s0 hi 0 0 hi 0 0 0 vpb_probed_a01a10s0 vpwr_probed_a01a10s0 x_probed_a01a10s0 rc_mux2fh_1_probed
xshorted_a01a10s1 hi 0 hi hi 0 0 0 vpb_shorted_a01a10s1 vpwr_shorted_a01a10s1 x_shorted_a01a10s1 rc_mux2fh_1_shorted
xprobed_a01a10s1 hi 0 hi hi 0 0 0 vpb_probed_a01a10s1 vpwr_probed_a01a10s1 x_probed_a01a10s1 rc_mux2fh_1_probed
vpwr_sleep_a00a10s0 vpwr_sleep_a00a10s0 0 {vdd}
vpb_sleep_a00a10s0 vpb_sleep_a00a10s0 0 {vdd}
vpwr_sleep_a00a10s1 vpwr_sleep_a00a10s1 0 {vdd}
vpb_sleep_a00a10s1 vpb_sleep_a00a10s1 0 {vdd}
vpwr_sleep_a00a11s0 vpwr_sleep_a00a11s0 0 {vdd}
vpb_sleep_a00a11s0 vpb_sleep_a00a11s0 0 {vdd}
vpwr_sleep_a00a11s1 vpwr_sleep_a00a11s1 0 {vdd}
vpb_sleep_a00a11s1 vpb_sleep_a00a11s1 0 {vdd}
vpwr_sleep_a01a10s0 vpwr_sleep_a01a10s0 0 {vdd}
vpb_sleep_a01a10s0 vpb_sleep_a01a10s0 0 {vdd}
vpwr_sleep_a01a10s1 vpwr_sleep_a01a10s1 0 {vdd}
vpb_sleep_a01a10s1 vpb_sleep_a01a10s1 0 {vdd}
vpwr_sleep_a01a11s0 vpwr_sleep_a01a11s0 0 {vdd}
vpb_sleep_a01a11s0 vpb_sleep_a01a11s0 0 {vdd}
vpwr_sleep_a01a11s1 vpwr_sleep_a01a11s1 0 {vdd}
vpb_sleep_a01a11s1 vpb_sleep_a01a11s1 0 {vdd}
vpwr_kit_a00a10s0 vpwr_kit_a00a10s0 0 {vdd}
vpb_kit_a00a10s0 vpb_kit_a00a10s0 0 {vdd}
vpwr_kit_a00a10s1 vpwr_kit_a00a10s1 0 {vdd}
vpb_kit_a00a10s1 vpb_kit_a00a10s1 0 {vdd}
vpwr_kit_a00a11s0 vpwr_kit_a00a11s0 0 {vdd}
vpb_kit_a00a11s0 vpb_kit_a00a11s0 0 {vdd}
vpwr_kit_a00a11s1 vpwr_kit_a00a11s1 0 {vdd}
vpb_kit_a00a11s1 vpb_kit_a00a11s1 0 {vdd}
vpwr_kit_a01a10s0 vpwr_kit_a01a10s0 0 {vdd}
vpb_kit_a01a10s0 vpb_kit_a01a10s0 0 {vdd}
vpwr_kit_a01a10s1 vpwr_kit_a01a10s1 0 {vdd}
vpb_kit_a01a10s1 vpb_kit_a01a10s1 0 {vdd}
vpwr_kit_a01a11s0 vpwr_kit_a01a11s0 0 {vdd}
vpb_kit_a01a11s0 vpb_kit_a01a11s0 0 {vdd}
vpwr_kit_a01a11s1 vpwr_kit_a01a11s1 0 {vdd}
vpb_kit_a01a11s1 vpb_kit_a01a11s1 0 {vdd}
vpwr_shorted_a01a10s0 vpwr_shorted_a01a10s0 0 {vdd}
vpb_shorted_a01a10s0 vpb_shorted_a01a10s0 0 {vdd}
vpwr_probed_a01a10s0 vpwr_probed_a01a10s0 0 {vdd}
vpb_probed_a01a10s0 vpb_probed_a01a10s0 0 {vdd}
vpwr_shorted_a01a10s1 vpwr_shorted_a01a10s1 0 {vdd}
vpb_shorted_a01a10s1 vpb_shorted_a01a10s1 0 {vdd}
vpwr_probed_a01a10s1 vpwr_probed_a01a10s1 0 {vdd}
vpb_probed_a01a10s1 vpb_probed_a01a10s1 0 {vdd}
.control
set num_threads=1
op
set numdgt=15
print v(vdd)
let sleep_a00a10s0_pa = -1e12*(i(vpwr_sleep_a00a10s0) + i(vpb_sleep_a00a10s0))
let sleep_a00a10s1_pa = -1e12*(i(vpwr_sleep_a00a10s1) + i(vpb_sleep_a00a10s1))
let sleep_a00a11s0_pa = -1e12*(i(vpwr_sleep_a00a11s0) + i(vpb_sleep_a00a11s0))
let sleep_a00a11s1_pa = -1e12*(i(vpwr_sleep_a00a11s1) + i(vpb_sleep_a00a11s1))
let sleep_a01a10s0_pa = -1e12*(i(vpwr_sleep_a01a10s0) + i(vpb_sleep_a01a10s0))
let sleep_a01a10s1_pa = -1e12*(i(vpwr_sleep_a01a10s1) + i(vpb_sleep_a01a10s1))
let sleep_a01a11s0_pa = -1e12*(i(vpwr_sleep_a01a11s0) + i(vpb_sleep_a01a11s0))
let sleep_a01a11s1_pa = -1e12*(i(vpwr_sleep_a01a11s1) + i(vpb_sleep_a01a11s1))
let kit_a00a10s0_pa = -1e12*(i(vpwr_kit_a00a10s0) + i(vpb_kit_a00a10s0))
let kit_a00a10s1_pa = -1e12*(i(vpwr_kit_a00a10s1) + i(vpb_kit_a00a10s1))
let kit_a00a11s0_pa = -1e12*(i(vpwr_kit_a00a11s0) + i(vpb_kit_a00a11s0))
let kit_a00a11s1_pa = -1e12*(i(vpwr_kit_a00a11s1) + i(vpb_kit_a00a11s1))
let kit_a01a10s0_pa = -1e12*(i(vpwr_kit_a01a10s0) + i(vpb_kit_a01a10s0))
let kit_a01a10s1_pa = -1e12*(i(vpwr_kit_a01a10s1) + i(vpb_kit_a01a10s1))
let kit_a01a11s0_pa = -1e12*(i(vpwr_kit_a01a11s0) + i(vpb_kit_a01a11s0))
let kit_a01a11s1_pa = -1e12*(i(vpwr_kit_a01a11s1) + i(vpb_kit_a01a11s1))
let shorted_a01a10s0_pa = -1e12*(i(vpwr_shorted_a01a10s0) + i(vpb_shorted_a01a10s0))
let probed_a01a10s0_pa = -1e12*(i(vpwr_probed_a01a10s0) + i(vpb_probed_a01a10s0))
let header_channel_a01a10s0_pa = 1e12*i(v.xprobed_a01a10s0.vheader_channel)
let header_body_a01a10s0_pa = 1e12*i(v.xprobed_a01a10s0.vheader_body)
let rail_a01a10s0_v = v(xprobed_a01a10s0.vpwrv)
let shorted_a01a10s1_pa = -1e12*(i(vpwr_shorted_a01a10s1) + i(vpb_shorted_a01a10s1))
let probed_a01a10s1_pa = -1e12*(i(vpwr_probed_a01a10s1) + i(vpb_probed_a01a10s1))
let header_channel_a01a10s1_pa = 1e12*i(v.xprobed_a01a10s1.vheader_channel)
let header_body_a01a10s1_pa = 1e12*i(v.xprobed_a01a10s1.vheader_body)
let rail_a01a10s1_v = v(xprobed_a01a10s1.vpwrv)
print sleep_a00a10s0_pa sleep_a00a10s1_pa sleep_a00a11s0_pa sleep_a00a11s1_pa sleep_a01a10s0_pa sleep_a01a10s1_pa sleep_a01a11s0_pa sleep_a01a11s1_pa kit_a00a10s0_pa kit_a00a10s1_pa kit_a00a11s0_pa kit_a00a11s1_pa kit_a01a10s0_pa kit_a01a10s1_pa kit_a01a11s0_pa kit_a01a11s1_pa shorted_a01a10s0_pa probed_a01a10s0_pa header_channel_a01a10s0_pa header_body_a01a10s0_pa rail_a01a10s0_v shorted_a01a10s1_pa probed_a01a10s1_pa header_channel_a01a10s1_pa header_body_a01a10s1_pa rail_a01a10s1_v
print v(x_sleep_a00a10s0) v(xsleep_a00a10s0.sb) v(xsleep_a00a10s0.vpwrv) v(xsleep_a00a10s0.vgndv) v(xsleep_a00a10s0.n1) v(xsleep_a00a10s0.n0) v(xsleep_a00a10s0.m)
print v(x_sleep_a00a10s1) v(xsleep_a00a10s1.sb) v(xsleep_a00a10s1.vpwrv) v(xsleep_a00a10s1.vgndv) v(xsleep_a00a10s1.n1) v(xsleep_a00a10s1.n0) v(xsleep_a00a10s1.m)
print v(x_sleep_a00a11s0) v(xsleep_a00a11s0.sb) v(xsleep_a00a11s0.vpwrv) v(xsleep_a00a11s0.vgndv) v(xsleep_a00a11s0.n1) v(xsleep_a00a11s0.n0) v(xsleep_a00a11s0.m)
print v(x_sleep_a00a11s1) v(xsleep_a00a11s1.sb) v(xsleep_a00a11s1.vpwrv) v(xsleep_a00a11s1.vgndv) v(xsleep_a00a11s1.n1) v(xsleep_a00a11s1.n0) v(xsleep_a00a11s1.m)
print v(x_sleep_a01a10s0) v(xsleep_a01a10s0.sb) v(xsleep_a01a10s0.vpwrv) v(xsleep_a01a10s0.vgndv) v(xsleep_a01a10s0.n1) v(xsleep_a01a10s0.n0) v(xsleep_a01a10s0.m)
print v(x_sleep_a01a10s1) v(xsleep_a01a10s1.sb) v(xsleep_a01a10s1.vpwrv) v(xsleep_a01a10s1.vgndv) v(xsleep_a01a10s1.n1) v(xsleep_a01a10s1.n0) v(xsleep_a01a10s1.m)
print v(x_sleep_a01a11s0) v(xsleep_a01a11s0.sb) v(xsleep_a01a11s0.vpwrv) v(xsleep_a01a11s0.vgndv) v(xsleep_a01a11s0.n1) v(xsleep_a01a11s0.n0) v(xsleep_a01a11s0.m)
print v(x_sleep_a01a11s1) v(xsleep_a01a11s1.sb) v(xsleep_a01a11s1.vpwrv) v(xsleep_a01a11s1.vgndv) v(xsleep_a01a11s1.n1) v(xsleep_a01a11s1.n0) v(xsleep_a01a11s1.m)
print v(x_kit_a00a10s0) v(xkit_a00a10s0.sb) v(xkit_a00a10s0.n1) v(xkit_a00a10s0.n0) v(xkit_a00a10s0.m)
print v(x_kit_a00a10s1) v(xkit_a00a10s1.sb) v(xkit_a00a10s1.n1) v(xkit_a00a10s1.n0) v(xkit_a00a10s1.m)
print v(x_kit_a00a11s0) v(xkit_a00a11s0.sb) v(xkit_a00a11s0.n1) v(xkit_a00a11s0.n0) v(xkit_a00a11s0.m)
print v(x_kit_a00a11s1) v(xkit_a00a11s1.sb) v(xkit_a00a11s1.n1) v(xkit_a00a11s1.n0) v(xkit_a00a11s1.m)
print v(x_kit_a01a10s0) v(xkit_a01a10s0.sb) v(xkit_a01a10s0.n1) v(xkit_a01a10s0.n0) v(xkit_a01a10s0.m)
print v(x_kit_a01a10s1) v(xkit_a01a10s1.sb) v(xkit_a01a10s1.n1) v(xkit_a01a10s1.n0) v(xkit_a01a10s1.m)
print v(x_kit_a01a11s0) v(xkit_a01a11s0.sb) v(xkit_a01a11s0.n1) v(xkit_a01a11s0.n0) v(xkit_a01a11s0.m)
print v(x_kit_a01a11s1) v(xkit_a01a11s1.sb) v(xkit_a01a11s1.n1) v(xkit_a01a11s1.n0) v(xkit_a01a11s1.m)
print v(x_shorted_a01a10s0) v(xshorted_a01a10s0.sb) v(xshorted_a01a10s0.vpwrv) v(xshorted_a01a10s0.vgndv) v(xshorted_a01a10s0.n1) v(xshorted_a01a10s0.n0) v(xshorted_a01a10s0.m)
print v(x_shorted_a01a10s1) v(xshorted_a01a10s1.sb) v(xshorted_a01a10s1.vpwrv) v(xshorted_a01a10s1.vgndv) v(xshorted_a01a10s1.n1) v(xshorted_a01a10s1.n0) v(xshorted_a01a10s1.m)
.endc
.end
