Whole circuit across three wakes

.include benches/common/trim.inc
.param dec3=0 dec2=0 dec1=0 dec0=1

* a wake from power-up to its first edge, a disable mid-ramp, a second wake to
* its first edge, a 20 ns drop, and a third wake to its first released bit
.param t_en1=50n t_off1=0.7u t_en2=1u t_off2=1.7u t_en3=1.72u
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0
+ {t_off1} 0 {t_off1+0.1n} {vdd} {t_en2} {vdd} {t_en2+0.1n} 0
+ {t_off2} 0 {t_off2+0.1n} {vdd} {t_en3} {vdd} {t_en3+0.1n} 0)

.include benches/common/whole.inc
.include benches/common/control.inc
.options klu

.control
set num_threads=1
save v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
tran 0.1n 4.6u
set wr_singlescale
set wr_vecnames
wrdata wakes.txt v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
.endc
.end
