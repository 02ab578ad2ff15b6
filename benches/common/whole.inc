* Whole circuit on the bench

.include benches/common/supplies.inc
.include benches/common/iref.inc
.include cells/trng_josc.spice
.include cells/trng_top.spice

* pins from kit inverters, so each sees a real edge and source impedance
* The bench sources carry the inverse of each pin.
xdrven en_n 0 0 VDIG VDIG EN sky130_fd_sc_hd__inv_2
xdrvt3 trim3_n 0 0 VDIG VDIG TRIM3 sky130_fd_sc_hd__inv_2
xdrvt2 trim2_n 0 0 VDIG VDIG TRIM2 sky130_fd_sc_hd__inv_2
xdrvt1 trim1_n 0 0 VDIG VDIG TRIM1 sky130_fd_sc_hd__inv_2
xdrvt0 trim0_n 0 0 VDIG VDIG TRIM0 sky130_fd_sc_hd__inv_2
vtrim3_n trim3_n 0 {vdd*(1 - trim3)}
vtrim2_n trim2_n 0 {vdd*(1 - trim2)}
vtrim1_n trim1_n 0 {vdd*(1 - trim1)}
vtrim0_n trim0_n 0 {vdd*(1 - trim0)}

* analog top
xtop VDDA VDDR 0 EN IREF TRIM3 TRIM2 TRIM1 TRIM0 CK_SLOW RAW trng_top

* controller clock and data inputs, estimated
cwctrl CK_SLOW 0 5f
cwctrlraw RAW 0 2f
