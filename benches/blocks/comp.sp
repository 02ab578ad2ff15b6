Comparator: delays at the ramp's slope

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param t_en=50n vref=0.42
.include benches/blocks/bias.inc

* the ramp moves 2 mV/ns and crosses vref upward at 300 ns and downward at 500 ns
vinn inn 0 {vref}
vinp inp 0 pwl(0 {vref - 0.2} 200n {vref - 0.2} 400n {vref + 0.2} 600n {vref - 0.2})
xcomp VDDA 0 EN vbp vbpc inp inn dir CK_SLOW trng_comp
* pump and threshold switch gates with their wires, and the sampler's clock
cdir dir 0 15f
cck CK_SLOW 0 15f

.control
set num_threads=1
tran 0.1n 600n
meas tran tcu when v(inp)=v(inn) rise=1 td=250n
meas tran tou when v(xcomp.cmp)={vdd/2} rise=1 td=250n
meas tran tcl when v(inp)=v(inn) fall=1 td=450n
meas tran tol when v(xcomp.cmp)={vdd/2} fall=1 td=450n
let t_du_ns = 1e9*(tou - tcu)
let t_dl_ns = 1e9*(tol - tcl)
echo "t_du_ns = $&t_du_ns"
echo "t_dl_ns = $&t_dl_ns"
.endc
.end
