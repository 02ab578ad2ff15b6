Ring duty seen by the sampler

* feed the supplies through series resistance and MIM decoupling
vsup vsup 0 {vdd}
rsup vsup vdda 2
xcdeca vdda 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vsupr vsupr 0 {vddr}
rsupr vsupr vddr 2
xcdecr1 vddr 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdecr2 vddr 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* measure the ring current alone
vring vddr vddr_ring 0

* raise EN at 5 ns
.param ten=5n
ven enb 0 pwl(0 {vdd} {ten} {vdd} {ten+0.2n} 0)
xen enb 0 0 vdda vdda en sky130_fd_sc_hd__inv_2

* load RING with the sampler and an estimated wire
xring vddr_ring 0 en en ring ring_ctrl trng_ring
cwire ring 0 2f
cwringctrl ring_ctrl 0 3f
cwctrlring ring_ctrl 0 2f
xsample clk ring 0 0 vddr vddr q sky130_fd_sc_hd__dfxtp_1

* drive dir from a kit buffer, parked low until the sweep
.param tclk=4n tclk0=1u tedge=0.3n
vclk clkin 0 pulse(0 {vdd} {tclk0} {tedge} {tedge} {tclk/2-tedge} {tclk})
xclk clkin 0 0 vdda vdda dir sky130_fd_sc_hd__clkbuf_2
cwdir dir 0 10f

* copy the comparator's CK_SLOW buffer and its loads
* The sampler's clock edge moves the captured duty, so CLK comes from the same
* devices as CK_SLOW in trng_comp, with the core's wire and the first stage of
* the bit clock pin's buffer, as CK_SAMPLE has them in trng_top.
xmk1p ckb dir vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmk1n ckb dir 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmk2p0 clk ckb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.756 as=0.9744 pd=3.81 ps=7.3
xmk2p1 clk ckb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.756 as=0.9744 pd=3.81 ps=7.3
xmk2n0 clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.378 as=0.4872 pd=2.13 ps=3.94
xmk2n1 clk ckb 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.378 as=0.4872 pd=2.13 ps=3.94
cwck clk 0 10f

* load CLK with the first stage of the bit clock pin's buffer
xmpk1 ckpb clk vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnk1 ckpb clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cckpb ckpb 0 8f

* set the crossing level for the period estimate
vhalf half 0 {vddr/2}

.control
save en ring clk q half vddr_ring vring#branch
set wr_singlescale
set wr_vecnames

* estimate the ring period from interpolated rising crossings
tran 5p 40n
let high = v(ring) gt v(half)
let last = length(high) - 1
let before = last - 1
let now = time[1,$&last]
let then = time[0,$&before]
let vnow = v(ring)[1,$&last] - v(half)[1,$&last]
let vthen = v(ring)[0,$&before] - v(half)[0,$&before]
let rises = high[1,$&last] * (1 - high[0,$&before]) * (now gt 10n)
let cross = now - vnow*(now - then)/(vnow - vthen + 1 - rises)
let count = mean(rises) * length(rises)
let tfirst = vecmin(cross + (1 - rises))
let tlast = vecmax(cross * rises)
let ring_period = (tlast - tfirst)/(count - 1)

* sweep the clock phase across the ring period
* CLK runs at two ring periods plus a phase step, far faster than CK_SLOW, to
* keep the transients short. Each sample then follows one taken at almost the
* same phase, so each edge of the captured window is found once after a 0
* and once after a 1, their mean as under the random phase of CK_SLOW
* (design notes, "Sampler memory"). A coarse pass of 72 edges 1/60 of a ring
* period apart spans 1.2 periods and finds the two edges of the window; a
* fine pass of 32 edges 1/480 apart (1.8 ps to 3.4 ps) then crosses each of
* them from one coarse step before to three after. The clocked ring runs a
* little fast against the estimate, so the coarse pass's phases drift ahead
* by 0.5 to 1 coarse step over its 72 edges at tt, slow and fast: the window
* holds twice that, and the post refuses an edge that it missed.
set ring = "$&ring_period"
let coarse = ring_period/60
let period = 2*ring_period + coarse
let tstop = 20n + 72.5*period
alterparam tclk0=20n
alterparam tclk=$&period
reset
tran 5p $&tstop
wrdata duty.txt v(en) v(ring) v(clk) v(q) i(vring) v(vddr_ring)

* read the captured bit late in each coarse clock period
let coarse = $ring/60
let period = 2*$ring + coarse
let bit = vector(72)
let j = 0
while j < 72
  let late = time lt (20n + (j + 0.9)*period)
  let k = mean(late)*length(late) - 1
  let bit[$&j] = v(q)[$&k] gt v(half)[$&k]
  let j = j + 1
end

* the first two samples after which the captured bit changes
let index = vector(71)
let same = bit[1,71] eq bit[0,70]
let first = vecmin(index + 1000*same)
let second = vecmin(index + 1000*same + 1000*(index le first))
set first = "$&first"
set second = "$&second"
echo "duty sweep: the coarse pass changes after samples $first and $second"

* cross each edge of the window at the fine step
let period = 2*$ring + $ring/480
let start = 20n + ($first + 59)*$ring/60
let tstop = start + 32.5*period
set fineperiod = "$&period"
set start1 = "$&start"
set stop1 = "$&tstop"
let start = 20n + ($second + 59)*$ring/60
let tstop = start + 32.5*period
set start2 = "$&start"
set stop2 = "$&tstop"
alterparam tclk=$fineperiod
alterparam tclk0=$start1
reset
tran 5p $stop1
wrdata duty_fine1.txt v(en) v(ring) v(clk) v(q) i(vring) v(vddr_ring)
alterparam tclk0=$start2
reset
tran 5p $stop2
wrdata duty_fine2.txt v(en) v(ring) v(clk) v(q) i(vring) v(vddr_ring)
.endc

.end
