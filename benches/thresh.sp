Threshold settling and the swing at the crossing instants

.param trim3=0 trim2=1 trim1=1 trim0=1 t_en=50n

.include benches/common/supplies.inc
.include benches/common/iref.inc
.include benches/common/core.inc
vhalf half 0 {vdd/2}
.options klu

.control
set num_threads=1
save v(CK_SLOW) v(half) v(xjosc.ramp) v(xjosc.vth) v(xjosc.dir)
tran 0.1n 1.2u

* crossings of one period well after start-up
meas tran tup when v(CK_SLOW)=v(half) rise=3
meas tran tlow when v(xjosc.ramp)=v(xjosc.vth) fall=1 td=$&tup
meas tran thigh when v(xjosc.ramp)=v(xjosc.vth) rise=1 td=$&tlow
meas tran vlow find v(xjosc.vth) at=$&tlow
meas tran vhigh find v(xjosc.vth) at=$&thigh
let swing_cross_mv = 1e3*(vhigh - vlow)
echo "swing_cross_mv = $&swing_cross_mv"

* settling of vth after SW3 opens at the lower crossing
meas tran topen when v(xjosc.dir)=v(half) fall=1 td=$&tlow
let v63 = vlow + 0.632*(vhigh - vlow)
meas tran t63 when v(xjosc.vth)=$&v63 rise=1 td=$&topen
let tau_ns = 1e9*(t63 - topen)
echo "tau_ns = $&tau_ns"
.endc
.end
