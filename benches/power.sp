Enabled power of the analog blocks, ring and sampler

.include benches/common/trim.inc
.param dec3=1 dec2=0 dec1=1 dec0=0
.param t_en1=50n
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0)

.include benches/common/whole.inc
.include benches/common/control.inc
.options klu
vhalf half 0 {vdd/2}

.control
set num_threads=1
save v(CK_SLOW) v(half) v(supa) v(supr) vsupa#branch vsupr#branch viref#branch
* the ninth rising edge of CK_SLOW comes at about 1.24 us at tt, code 7
tran 0.05n 1.35u
meas tran tstart when v(CK_SLOW)=v(half) rise=3
meas tran tstop when v(CK_SLOW)=v(half) rise=9
meas tran ia avg vsupa#branch from=tstart to=tstop
meas tran ir avg vsupr#branch from=tstart to=tstop
meas tran ii avg viref#branch from=tstart to=tstop
let pa_uw = -1e6*v(supa)[0]*ia
let pr_uw = -1e6*v(supr)[0]*ir
let pi_uw = 1e6*v(supa)[0]*ii
let p_uw = pa_uw + pr_uw + pi_uw
echo "p_uw = $&p_uw"
echo "p_vdda_uw = $&pa_uw"
echo "p_vddr_uw = $&pr_uw"
echo "p_iref_uw = $&pi_uw"
.endc
.end
