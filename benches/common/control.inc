* Controller pins on the bench

xdrvrst rst_nn 0 0 VDIG VDIG RST_N sky130_fd_sc_hd__inv_2
xdrvd3 dec3_n 0 0 VDIG VDIG DEC3 sky130_fd_sc_hd__inv_2
xdrvd2 dec2_n 0 0 VDIG VDIG DEC2 sky130_fd_sc_hd__inv_2
xdrvd1 dec1_n 0 0 VDIG VDIG DEC1 sky130_fd_sc_hd__inv_2
xdrvd0 dec0_n 0 0 VDIG VDIG DEC0 sky130_fd_sc_hd__inv_2
vrst_nn rst_nn 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vdec3_n dec3_n 0 {vdd*(1 - dec3)}
vdec2_n dec2_n 0 {vdd*(1 - dec2)}
vdec1_n dec1_n 0 {vdd*(1 - dec1)}
vdec0_n dec0_n 0 {vdd*(1 - dec0)}

.include benches/common/ctrl.inc
