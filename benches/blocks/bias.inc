* Bias for one block of the core on its own

vsupa VDDA 0 {vdd}
vdig VDIG 0 {vdd}
.include benches/common/iref.inc
.include cells/trng_bias.spice

* EN from a kit inverter at t_en
ven_n en_n 0 pwl(0 {vdd} {t_en} {vdd} {t_en + 0.1n} 0)
xdrven en_n 0 0 VDIG VDIG EN sky130_fd_sc_hd__inv_1
xbias VDDA 0 EN IREF vbn vbp vbnc vbpc trng_bias

* the supply for the measures in .control
.csparam vdd={vdd}
