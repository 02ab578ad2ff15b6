Whole circuit, decimation 1, three wakes

* TRIM at the code of the 10 MHz setting at typical (7, from the period search)
.param trim3=0 trim2=1 trim1=1 trim0=1
.param dec3=0 dec2=0 dec1=0 dec0=1

* wake 1 from power-up for start-up, first bit and 128 periods, a disable
* mid-ramp, wake 2 for its first edge, a 20 ns drop, and wake 3 to its first bit
.param t_en1=50n t_off1=15.8u t_en2=16.3u t_off2=17u t_en3=17.02u
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0
+ {t_off1} 0 {t_off1+0.1n} {vdd} {t_en2} {vdd} {t_en2+0.1n} 0
+ {t_off2} 0 {t_off2+0.1n} {vdd} {t_en3} {vdd} {t_en3+0.1n} 0)

.include benches/common/whole.inc
.include benches/common/control.inc
.options klu

.control
set num_threads=1
save v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
tran 0.1n 20u
set wr_singlescale
set wr_vecnames
wrdata system.txt v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
.endc
.end
