Threshold settling and the swing at the crossing instants

.param trim3=0 trim2=1 trim1=1 trim0=0 t_en=50n

.include benches/common/supplies.inc
.include benches/common/iref.inc
.include benches/common/core.inc
vhalf half 0 {vdd/2}
.options klu

.control
set num_threads=1
save v(CK_SLOW) v(half) v(xjosc.ramp) v(xjosc.vth) v(xjosc.dir) v(xjosc.xcomp.cmp)
tran 0.1n 1.2u

* thresholds just before the comparator's edges, one period after start-up
meas tran tup when v(CK_SLOW)=v(half) rise=3
meas tran tou when v(xjosc.xcomp.cmp)=v(half) rise=1 td=$&tup
let tbefore = tou - 5n
meas tran vhigh find v(xjosc.vth) at=$&tbefore
meas tran tol when v(xjosc.xcomp.cmp)=v(half) fall=1 td=$&tou
let tbefore = tol - 5n
meas tran vlow find v(xjosc.vth) at=$&tbefore
let swing_cross_mv = 1e3*(vhigh - vlow)
echo "swing_cross_mv = $&swing_cross_mv"

* settling of vth after SW3 opens at the lower crossing
meas tran topen when v(xjosc.dir)=v(half) fall=1 td=$&tol
let v63 = vlow + 0.632*(vhigh - vlow)
meas tran t63 when v(xjosc.vth)=$&v63 rise=1 td=$&topen
let tau_ns = 1e9*(t63 - topen)
echo "tau_ns = $&tau_ns"

* keep the waveforms for the plot in the README
set wr_singlescale
set wr_vecnames
wrdata core.txt v(xjosc.ramp) v(xjosc.vth) v(CK_SLOW)
.endc
.end
