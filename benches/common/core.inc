* Oscillator core on the bench

.include cells/trng_josc.spice

* EN and TRIM from kit inverters, so the pins see real edges and impedance
ven_n en_n 0 pwl(0 {vdd} {t_en} {vdd} {t_en + 0.1n} 0)
xdrven en_n 0 0 VDIG VDIG EN sky130_fd_sc_hd__inv_1
.include benches/common/pins.inc
rtietrim3hi TRIM3 PIN_HI {trim3 > 0.5 ? 1 : 1e12}
rtietrim3lo TRIM3 PIN_LO {trim3 > 0.5 ? 1e12 : 1}
rtietrim2hi TRIM2 PIN_HI {trim2 > 0.5 ? 1 : 1e12}
rtietrim2lo TRIM2 PIN_LO {trim2 > 0.5 ? 1e12 : 1}
rtietrim1hi TRIM1 PIN_HI {trim1 > 0.5 ? 1 : 1e12}
rtietrim1lo TRIM1 PIN_LO {trim1 > 0.5 ? 1e12 : 1}
rtietrim0hi TRIM0 PIN_HI {trim0 > 0.5 ? 1 : 1e12}
rtietrim0lo TRIM0 PIN_LO {trim0 > 0.5 ? 1e12 : 1}

* bias and core
xbias VDDA 0 EN IREF vbn vbp vbnc vbpc trng_bias
xjosc VDDA 0 EN TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SLOW trng_josc

* CK_SLOW load: the sampler's clock pin and the controller's clock input
xsampler CK_SLOW 0 0 0 VDDR VDDR sampled sky130_fd_sc_hd__dfxtp_1
cwctrl CK_SLOW 0 5f
