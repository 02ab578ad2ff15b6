* Oscillator core on the bench

.include cells/trng_josc.spice

* EN, TRIM from kit inverters, so the pins see real edges
ven_n en_n 0 pwl(0 {vdd} {t_en} {vdd} {t_en + 0.1n} 0)
xdrven en_n 0 0 VDIG VDIG EN sky130_fd_sc_hd__inv_2
vtrim3_n trim3_n 0 {vdd*(1 - trim3)}
vtrim2_n trim2_n 0 {vdd*(1 - trim2)}
vtrim1_n trim1_n 0 {vdd*(1 - trim1)}
vtrim0_n trim0_n 0 {vdd*(1 - trim0)}
xdrvt3 trim3_n 0 0 VDIG VDIG TRIM3 sky130_fd_sc_hd__inv_2
xdrvt2 trim2_n 0 0 VDIG VDIG TRIM2 sky130_fd_sc_hd__inv_2
xdrvt1 trim1_n 0 0 VDIG VDIG TRIM1 sky130_fd_sc_hd__inv_2
xdrvt0 trim0_n 0 0 VDIG VDIG TRIM0 sky130_fd_sc_hd__inv_2

* bias and core
xbias VDDA 0 EN IREF vbn vbp vbnc vbpc trng_bias
xjosc VDDA 0 EN TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SLOW trng_josc

* CK_SLOW load: the sampler's clock pin and the controller's clock input
xsampler CK_SLOW 0 0 0 VDDR VDDR sampled sky130_fd_sc_hd__dfxtp_1
cwctrl CK_SLOW 0 5f
