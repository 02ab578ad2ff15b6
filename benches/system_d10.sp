Whole circuit at the default settings

.include benches/common/trim.inc
.param dec3=1 dec2=0 dec1=1 dec0=0

.param t_en1=50n
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0)

.include benches/common/whole.inc
.include benches/common/control.inc
.options klu

.control
set num_threads=1
save v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
tran 0.1n 10.5u
set wr_singlescale
set wr_vecnames
wrdata system.txt v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
.endc
.end
