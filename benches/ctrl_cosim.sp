TRNG controller co-simulation check

.param vdd=1.8

* Bench stimulus
* CK_SLOW rises first 100 ns after EN, and DEC selects D = 4. RING_CTRL runs
* throughout, and EN falls 20 ns after the rising edge at 5.0 us.
vclk CK_SLOW 0 pulse(0 {vdd} 300n 100p 100p 49.9n 100n)
vring RING_CTRL 0 pulse(0 {vdd} 0.3n 50p 50p 0.5n 1.1n)
vraw RAW 0 pulse(0 {vdd} 300.4n 100p 100p 99.8n 300n)
vrst RST_N 0 pwl(0 0 50n 0 50.1n {vdd})
ven EN 0 pwl(0 0 200n 0 200.1n {vdd} 5.02u {vdd} 5.0201u 0)
vdec0 DEC0 0 0
vdec1 DEC1 0 0
vdec2 DEC2 0 {vdd}
vdec3 DEC3 0 0

.include benches/common/ctrl.inc

.control
set num_threads=1
tran 1n 5.5u

* Time of first release
let t_first_valid = 0
meas tran t_first_valid when v(valid)=0.9 rise=1
let t_first_valid_us = t_first_valid * 1e6
echo "t_first_valid_us = $&t_first_valid_us"

* Count valid pulses
let high = v(valid) gt 0.9
let last = length(high) - 1
let change = high[1,last] - high[0,last-1]
let rises = change gt 0.5
let releases = mean(rises) * length(rises)
echo "releases = $&releases"

* Time the core enable falls
let t_core_off = 0
meas tran t_core_off when v(en_ctrl)=0.9 fall=1 td=1u
let t_core_off_us = t_core_off * 1e6
echo "t_core_off_us = $&t_core_off_us"
.endc
.end
