Threshold network: levels and settling

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param t_en=50n
.include benches/blocks/bias.inc

* trim code 0111, hyst high (SW3 closed) until 400 ns
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 {vdd}
vtrim1 TRIM1 0 {vdd}
vtrim0 TRIM0 0 {vdd}
vhyst_n hyst_n 0 pwl(0 0 400n 0 400.1n {vdd})
xdrvhyst hyst_n 0 0 VDIG VDIG hyst sky130_fd_sc_hd__inv_1
xthresh VDDA 0 vbp vbpc hyst TRIM3 TRIM2 TRIM1 TRIM0 vth trng_thresh
* the comparator's input and the wire to it
cload vth 0 9f

.control
set num_threads=1
tran 0.1n 600n

* levels before the switch opens and at the end, and the time constant between
meas tran vlow find v(vth) at=395n
meas tran vhigh find v(vth) at=599n
meas tran topen when v(hyst)={vdd/2} fall=1
let v63 = vlow + 0.632*(vhigh - vlow)
meas tran t63 when v(vth)=$&v63 rise=1 td=$&topen
let tau_ns = 1e9*(t63 - topen)
let swing_mv = 1e3*(vhigh - vlow)
echo "tau_ns = $&tau_ns"
echo "swing_mv = $&swing_mv"
.endc
.end
