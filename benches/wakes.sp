Whole circuit across three wakes

.include benches/common/trim.inc
.param dec3=0 dec2=0 dec1=0 dec0=1

* a wake from power-up to its first edge, a disable mid-ramp, a second wake to
* its first edge, a 20 ns drop, and a third wake to its first released bit
.param t_en1=50n t_off1=0.7u t_en2=1u t_off2=1.7u t_en3=1.72u
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0
+ {t_off1} 0 {t_off1+0.1n} {vdd} {t_en2} {vdd} {t_en2+0.1n} 0
+ {t_off2} 0 {t_off2+0.1n} {vdd} {t_en3} {vdd} {t_en3+0.1n} 0)

* The third wake releases its first bit within 2.2 us of t_en3, the latest
* first bit of the system bench from power-up (1.87 us after t_en3 at fast),
* so the stop leaves 0.3 us or more after it at each corner's code.
.param t_stop={vdd < 1.7 ? 4.0u : (vdd > 1.9 ? 4.2u : 4.1u)}

.include benches/common/whole.inc
.include benches/common/control.inc
.options klu
.tran 0.1n {t_stop}

.control
set num_threads=1
save v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
run
set wr_singlescale
set wr_vecnames
wrdata wakes.txt v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
.endc
.end
