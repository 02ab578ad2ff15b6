Whole circuit, decimation 1, three wakes

* TRIM at the code of the 10 MHz setting at typical
.param trim3=0 trim2=1 trim1=1 trim0=1
.param dec3=0 dec2=0 dec1=0 dec0=1

* wake 1 from power-up, a disable mid-ramp, wake 2, a 20 ns drop, wake 3
.param t_en1=50n t_off1=3.3u t_en2=3.8u t_off2=4.6u t_en3=4.62u
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0
+ {t_off1} 0 {t_off1+0.1n} {vdd} {t_en2} {vdd} {t_en2+0.1n} 0
+ {t_off2} 0 {t_off2+0.1n} {vdd} {t_en3} {vdd} {t_en3+0.1n} 0)

.include benches/common/whole.inc
.include benches/common/control.inc
.options klu

.control
set num_threads=1
save v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
tran 0.1n 24u
set wr_singlescale
set wr_vecnames
wrdata system.txt v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
.endc
.end
