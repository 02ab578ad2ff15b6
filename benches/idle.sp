Disabled supply current after a real wake

.include benches/common/trim.inc
.param dec3=1 dec2=0 dec1=1 dec0=0
.param t_en1=50n t_off1=0.8u
ven_n en_n 0 pwl(0 {vdd} {t_en1} {vdd} {t_en1+0.1n} 0 {t_off1} 0 {t_off1+0.1n} {vdd})

.include benches/common/whole.inc
.include benches/common/control.inc
.options klu
vhalf half 0 {vdd/2}

.control
set num_threads=1
save v(CK_SLOW) v(half) vsupa#branch vsupr#branch viref#branch
tran 0.1n 2.2u
* the wake before the disable must have run: its second CK_SLOW edge
meas tran t_wake_edge2 when v(CK_SLOW)=v(half) rise=2
meas tran ia avg vsupa#branch from=1.8u to=2.2u
meas tran ir avg vsupr#branch from=1.8u to=2.2u
meas tran ii avg viref#branch from=1.8u to=2.2u
let idd_na = -1e9*(ia + ir) + 1e9*ii
let idda_na = -1e9*ia
let iddr_na = -1e9*ir
let iref_na = 1e9*ii
* With no such edge the measure fails, its vector is missing, the test below
* does not pass, and no idle figure is printed, so the row has no value.
if t_wake_edge2 > 0
  echo "idd_na = $&idd_na"
  echo "idda_na = $&idda_na"
  echo "iddr_na = $&iddr_na"
  echo "iref_na = $&iref_na"
end
.endc
.end
