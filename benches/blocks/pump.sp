Charge pump: ramp slopes on C1

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param t_en=50n
.include benches/blocks/bias.inc

* hold the ramp low while the bias settles, charge for 200 ns, then discharge
vdir_n dir_n 0 pwl(0 0 600n 0 600.1n {vdd} 800n {vdd} 800.1n 0)
xdrvdir dir_n 0 0 VDIG VDIG dir sky130_fd_sc_hd__inv_1
xpump VDDA 0 EN vbn vbp vbnc vbpc dir ramp trng_pump
* the comparator's input and the wire to it
cload ramp 0 25f

.control
set num_threads=1
tran 0.2n 1u

* time the ramp across the middle of its window both ways
meas tran tu1 when v(ramp)=0.2 rise=1 td=600n
meas tran tu2 when v(ramp)=0.35 rise=1 td=600n
meas tran td1 when v(ramp)=0.35 fall=1 td=800n
meas tran td2 when v(ramp)=0.2 fall=1 td=800n
let slope_up_v_per_us = 0.15/(tu2 - tu1)*1e-6
let slope_down_v_per_us = 0.15/(td2 - td1)*1e-6
echo "slope_up_v_per_us = $&slope_up_v_per_us"
echo "slope_down_v_per_us = $&slope_down_v_per_us"
.endc
.end
