Whole circuit, decimation 1, one wake

* TRIM at the code of the 10 MHz setting at typical (6, from the period search)
.param trim3=0 trim2=1 trim1=1 trim0=0
.param dec3=0 dec2=0 dec1=0 dec0=1

* one wake from power-up, long enough for 128 periods after the first bit
* The stop follows the supply, since the period is longest at the low one
* (104 ns at slow, 100 ns at typical, 93 ns at fast at trim code 6).
.param t_en1=50n
.param t_stop={vdd < 1.7 ? 16.1u : (vdd > 1.9 ? 14.3u : 15.3u)}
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
