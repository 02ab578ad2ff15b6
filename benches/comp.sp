Comparator in the jitter oscillator loop

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/trng_josc.spice

* Supply with on-chip decoupling
vsup vsup 0 {vdd}
rsup vsup vdda 5
xdec0 vdda 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xdec1 vdda 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Enable at 100 ns, or from the start for the trip points (follow = 0)
.param follow=1
venb enb 0 pwl(0 {vdd*follow} 100n {vdd*follow} 100.5n 0)
xinven enb 0 0 vdda vdda en sky130_fd_sc_hd__inv_2

* Reference current, wide-swing cascoded PMOS mirror
iref0 rg 0 1u
icas0 vcas 0 1u
xmrc vcas vcas vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1 ra rg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 rg vcas ra vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3 rb rg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr4 iref vcas rb vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr5 rc rg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr6 irefcopy vcas rc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias and oscillator core, trim at mid code 1000
xbias vdda 0 en iref vbn vbp vbnc vbpc trng_bias
vtrimb3 trimb3 0 0
vtrimb2 trimb2 0 {vdd}
vtrimb1 trimb1 0 {vdd}
vtrimb0 trimb0 0 {vdd}
xinvt3 trimb3 0 0 vdda vdda trim3 sky130_fd_sc_hd__inv_2
xinvt2 trimb2 0 0 vdda vdda trim2 sky130_fd_sc_hd__inv_2
xinvt1 trimb1 0 0 vdda vdda trim1 sky130_fd_sc_hd__inv_2
xinvt0 trimb0 0 0 vdda vdda trim0 sky130_fd_sc_hd__inv_2
xjosc vdda 0 en trim3 trim2 trim1 trim0 vbn vbp vbnc vbpc ck_slow trng_josc

* Slow clock load
xff ck_slow 0 0 0 vdda vdda ffq sky130_fd_sc_hd__dfxtp_1
cck ck_slow 0 5f

* Comparator replica for its supply current, buffers included
* It copies both inputs of the loop comparator and has a bias cell of its own,
* so it loads neither the loop nor vbp. Its outputs carry the gates and wires
* that dir and CK_SLOW drive in the core.
* With follow = 0, inn is held at v(level) and inp is fed back from the output,
* so that an operating point settles at the replica's own trip point.
* alterparam did not reach these B sources in a run here, so a source sets the choice.
vfollow follow 0 1
vlevel level 0 0
bcopyp copyp 0 v = v(follow)*v(xjosc.ramp) + (1 - v(follow))*(v(level) - 0.1*(v(dircopy) - {vdd/2}))
bcopyn copyn 0 v = v(follow)*v(xjosc.vth) + (1 - v(follow))*v(level)
vmcomp vdda vcomp 0
xbiascopy vdda 0 en irefcopy vbncopy vbpcopy vbnccopy vbpccopy trng_bias
xcompcopy vcomp 0 en vbpcopy vbpccopy copyp copyn dircopy ckcopy trng_comp
cdircopy dircopy 0 15f
cckcopy ckcopy 0 15f

.csparam vdd={vdd}

.control
tran 0.1n 2.2u 0 0.2n

* Mark five periods well after start-up on the ramp peaks
meas tran rtop max v(xjosc.ramp) from=1.2u to=1.35u > /dev/null
let rmark = rtop - 0.03
meas tran tstart when v(xjosc.ramp)=$&rmark rise=1 from=1.2u > /dev/null
meas tran tstop when v(xjosc.ramp)=$&rmark rise=6 from=1.2u > /dev/null
let period_ns = (tstop - tstart)/5*1e9
echo "period_ns = $&period_ns"

* Measure the delay at the upper threshold
meas tran tcrossu when v(xjosc.ramp)=v(xjosc.vth) rise=1 from=$&tstart > /dev/null
meas tran tcmpu when v(xjosc.xcomp.cmp)={vdd/2} rise=1 from=$&tcrossu > /dev/null
let t_du_ns = (tcmpu - tcrossu)*1e9
echo "t_du_ns = $&t_du_ns"

* Read the tail voltage at the ramp peak
let tlate = tcrossu + 20e-9
meas tran rpeak max v(xjosc.ramp) from=$&tcrossu to=$&tlate > /dev/null
let rnear = rpeak - 1e-4
meas tran tpeak when v(xjosc.ramp)=$&rnear rise=1 from=$&tcrossu > /dev/null
let vsd = v(vdda) - v(xjosc.xcomp.tail1)
meas tran vsdpeak find vsd at=$&tpeak > /dev/null
let vsd_tail_mv = vsdpeak*1e3
echo "vsd_tail_mv = $&vsd_tail_mv"

* Measure the delay at the lower threshold
meas tran tcrossl when v(xjosc.ramp)=v(xjosc.vth) fall=1 from=$&tpeak > /dev/null
meas tran tcmpl when v(xjosc.xcomp.cmp)={vdd/2} fall=1 from=$&tcrossl > /dev/null
let t_dl_ns = (tcmpl - tcrossl)*1e9
echo "t_dl_ns = $&t_dl_ns"

* Read the ramp's slopes over the 20 ns before each crossing, which with the
* swing and the delays give the period that the thresholds set
let tu1 = tcrossu - 30n
let tu2 = tcrossu - 10n
meas tran vu1 find v(xjosc.ramp) at=$&tu1 > /dev/null
meas tran vu2 find v(xjosc.ramp) at=$&tu2 > /dev/null
let slope_up_v_per_us = (vu2 - vu1)/20e-3
echo "slope_up_v_per_us = $&slope_up_v_per_us"
let tl1 = tcrossl - 30n
let tl2 = tcrossl - 10n
meas tran vl1 find v(xjosc.ramp) at=$&tl1 > /dev/null
meas tran vl2 find v(xjosc.ramp) at=$&tl2 > /dev/null
let slope_down_v_per_us = (vl1 - vl2)/20e-3
echo "slope_down_v_per_us = $&slope_down_v_per_us"

* Average the replica power over the five periods
meas tran icomp avg i(vmcomp) from=$&tstart to=$&tstop > /dev/null
let comp_uw = icomp*vdd*1e6
echo "comp_uw = $&comp_uw"

* Read both thresholds just before the comparator's edges
meas tran tou when v(xjosc.xcomp.cmp)={vdd/2} rise=1 from=$&tstart > /dev/null
let tbefore = tou - 5n
meas tran vhigh find v(xjosc.vth) at=$&tbefore > /dev/null
meas tran tol when v(xjosc.xcomp.cmp)={vdd/2} fall=1 from=$&tou > /dev/null
let tbefore = tol - 5n
meas tran vlow find v(xjosc.vth) at=$&tbefore > /dev/null
let swing_mv = (vhigh - vlow)*1e3
echo "swing_mv = $&swing_mv"

* Find the replica's trip point with inn at each threshold
* Its offset adds to the swing only as the difference of the two. No figure
* is printed where the replica's output did not settle near half the supply.
set vhigh = "$&vhigh"
set vlow = "$&vlow"
alterparam follow=0
reset
alter vfollow dc = 0
alter vlevel dc = $vhigh
op
let miss = abs(v(dircopy) - v(vsup)/2)
if miss < 0.2
  let offset_upper_mv = (v(copyp) - v(copyn))*1e3
  echo "offset_upper_mv = $&offset_upper_mv"
else
  echo "comp: the replica did not settle at its upper trip point"
end
alter vlevel dc = $vlow
op
let miss = abs(v(dircopy) - v(vsup)/2)
if miss < 0.2
  let offset_lower_mv = (v(copyp) - v(copyn))*1e3
  echo "offset_lower_mv = $&offset_lower_mv"
else
  echo "comp: the replica did not settle at its lower trip point"
end
.endc

.end
