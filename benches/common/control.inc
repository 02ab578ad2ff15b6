* Controller pins on the bench

xdrvrst rst_nn 0 0 VDIG VDIG RST_N sky130_fd_sc_hd__inv_1
vrst_nn rst_nn 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rtiedec3hi DEC3 PIN_HI {dec3 > 0.5 ? 1 : 1e12}
rtiedec3lo DEC3 PIN_LO {dec3 > 0.5 ? 1e12 : 1}
rtiedec2hi DEC2 PIN_HI {dec2 > 0.5 ? 1 : 1e12}
rtiedec2lo DEC2 PIN_LO {dec2 > 0.5 ? 1e12 : 1}
rtiedec1hi DEC1 PIN_HI {dec1 > 0.5 ? 1 : 1e12}
rtiedec1lo DEC1 PIN_LO {dec1 > 0.5 ? 1e12 : 1}
rtiedec0hi DEC0 PIN_HI {dec0 > 0.5 ? 1 : 1e12}
rtiedec0lo DEC0 PIN_LO {dec0 > 0.5 ? 1e12 : 1}

.include benches/common/ctrl.inc
