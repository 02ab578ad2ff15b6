Whole circuit, decimation 1, one wake

.include benches/common/trim.inc
.param dec3=0 dec2=0 dec1=0 dec0=1

* one wake from power-up, long enough for 129 falling edges after the first bit
* The stop follows the supply, as the trim code does (87 ns at slow, 101 ns at
* typical, 108 ns at fast, each at its own code): t_en1, at most 2.2 us to the
* first bit, 129 periods and about 0.2 us more.
.param t_en1=50n
.param t_stop={vdd < 1.7 ? 13.45u : (vdd > 1.9 ? 16.35u : 15.4u)}
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0)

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
wrdata system.txt v(EN) v(CK_SLOW) v(RAW) v(VALID) v(BIT) v(xtop.RING)
.endc
.end
