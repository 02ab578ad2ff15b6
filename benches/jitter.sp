White jitter estimate from .noise at both trip points

.param trim3=0 trim2=1 trim1=1 trim0=0 t_en=50n
.csparam trim_code={(trim3 > 0.5 ? 8 : 0) + (trim2 > 0.5 ? 4 : 0) + (trim1 > 0.5 ? 2 : 0) + (trim0 > 0.5 ? 1 : 0)}

* closed loop: period, ramp slopes and comparator delays at the real slope
.include benches/common/supplies.inc
.include benches/common/iref.inc
.include benches/common/core.inc
vhalf half 0 {vdd/2}

* comparator held at a trip point for .noise: a slow feedback loop through
* 1 GOhm and 1 uF sets the ramp input where the second stage balances at DC,
* vramp in series is the noise input, and vhyst holds the threshold switch. The
* pump is left out, so its current noise on C1 is not credited.
* The loop closes on e1 - e2, not on the output. Held at their own trip points,
* the third stage and the buffers would have a gain so large that their
* extracted coupling back to the input stages sets the small-signal response.
* The supply of this copy is ideal: held at its trip point, the comparator's
* output stages draw crowbar current, which through a supply resistance would
* feed back into the bias and the thresholds as no running circuit does.
vnsup NVDDA 0 {vdd}
xndrven VDIG_LOW 0 0 VDIG VDIG NEN sky130_fd_sc_hd__inv_1
vnlow VDIG_LOW 0 0
inrefin nrg 0 1u
xnmrd nrg nrg VDIG VDIG sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnmro NIREF nrg VDIG VDIG sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbias NVDDA 0 NEN NIREF nvbn nvbp nvbnc nvbpc trng_bias
xnthresh NVDDA 0 nvbp nvbpc nhyst TRIM3 TRIM2 TRIM1 TRIM0 nvth trng_thresh
xncomp NVDDA 0 NEN nvbp nvbpc nramp nvth ndir nck trng_comp
vhyst nhyst 0 0
vramp nramp nfilt dc 0 ac 1
* The gain of 1000 is bounded to 0.3 V about vth, which keeps the operating
* point from running away at a corner where Newton's first steps overshoot.
bfb nfb 0 v = v(nvth) - 0.3*tanh(3333*(v(xncomp.e1) - v(xncomp.e2)))
rfb nfb nfilt 1g
cfilt nfilt 0 1u
icth 0 nvth dc 0 ac 0
cwnvth nvth 0 3f

.control
set num_threads=1
set filetype=ascii
echo "trim_code = $&trim_code"

* closed loop
save v(CK_SLOW) v(half) v(xjosc.ramp) v(xjosc.vth) v(xjosc.xcomp.cmp)
tran 0.1n 1.2u
meas tran tu0 when v(CK_SLOW)=v(half) rise=2
meas tran tu1 when v(CK_SLOW)=v(half) rise=4
let loop_period_ns = 1e9*(tu1 - tu0)/2
echo "loop_period_ns = $&loop_period_ns"
* Anchor on the comparator's edges and take vth just before each, because
* vth moves as SW3 switches and the ramp can touch it again after a crossing.
meas tran tou when v(xjosc.xcomp.cmp)=v(half) rise=1 td=$&tu0
let tbefore = tou - 5n
meas tran vhigh find v(xjosc.vth) at=$&tbefore
let tsearch = tou - 30n
meas tran tcu when v(xjosc.ramp)=$&vhigh rise=1 td=$&tsearch
meas tran tol when v(xjosc.xcomp.cmp)=v(half) fall=1 td=$&tou
let tbefore = tol - 5n
meas tran vlow find v(xjosc.vth) at=$&tbefore
let tsearch = tol - 30n
meas tran tcl when v(xjosc.ramp)=$&vlow fall=1 td=$&tsearch
let t_du_ns = 1e9*(tou - tcu)
let t_dl_ns = 1e9*(tol - tcl)
echo "loop_t_du_ns = $&t_du_ns"
echo "loop_t_dl_ns = $&t_dl_ns"
meas tran vtop max v(xjosc.ramp) from=$&tu0 to=$&tu1
meas tran vbottom min v(xjosc.ramp) from=$&tu0 to=$&tu1
let vquarter = vbottom + 0.25*(vtop - vbottom)
let vthreequarter = vbottom + 0.75*(vtop - vbottom)
meas tran tlu when v(xjosc.ramp)=$&vquarter rise=1 td=$&tol
meas tran thu when v(xjosc.ramp)=$&vthreequarter rise=1 td=$&tlu
meas tran thd when v(xjosc.ramp)=$&vthreequarter fall=1 td=$&thu
meas tran tld when v(xjosc.ramp)=$&vquarter fall=1 td=$&thd
let slope_up_v_per_us = 1e-6*(vthreequarter - vquarter)/(thu - tlu)
let slope_down_v_per_us = 1e-6*(vthreequarter - vquarter)/(tld - thd)
echo "slope_up_v_per_us = $&slope_up_v_per_us"
echo "slope_down_v_per_us = $&slope_down_v_per_us"
destroy all
save all

* upper trip point, SW3 open
alter vhyst dc = 0
op
let trip_upper_v = v(nramp)
echo "trip_upper_v = $&trip_upper_v"
let hyst_high = 2*v(half)
set hyst_high = "$&hyst_high"
noise v(xncomp.e1,xncomp.e2) vramp dec 20 10 20G 1
setplot noise1
write noise_upper.raw all
alter @vramp[acmag] = 0
alter @icth[acmag] = 1
ac lin 1 1G 1G
let cth_upper_ff = 1e15*imag(1/v(nvth))/(2*pi*1e9)
echo "cth_upper_ff = $&cth_upper_ff"
alter @icth[acmag] = 0
alter @vramp[acmag] = 1

* lower trip point, SW3 closed
alter vhyst dc = $hyst_high
op
let trip_lower_v = v(nramp)
echo "trip_lower_v = $&trip_lower_v"
noise v(xncomp.e1,xncomp.e2) vramp dec 20 10 20G 1
setplot noise3
write noise_lower.raw all
alter @vramp[acmag] = 0
alter @icth[acmag] = 1
ac lin 1 1G 1G
let cth_lower_ff = 1e15*imag(1/v(nvth))/(2*pi*1e9)
echo "cth_lower_ff = $&cth_lower_ff"
.endc
.end
