* Whole circuit on the bench

.include benches/common/supplies.inc
.include benches/common/iref.inc
.include cells/trng_josc.spice
.include cells/trng_top.spice

* pins from kit inverters, so each sees a real edge and source impedance
* The bench sources carry the inverse of each pin.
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

* controller's enable through its output cell
* The bridge is ideal, so a kit buffer on the logic supply gives the analog
* enables a real edge and source impedance.
xctrlen EN_CTRL 0 0 VDIG VDIG EN_CORE sky130_fd_sc_hd__buf_2

* analog top, enabled by the controller's EN_CORE
xtop VDDA VDDR 0 EN EN_CORE IREF TRIM3 TRIM2 TRIM1 TRIM0 CK_SLOW RING_CTRL RAW trng_top

* bit clock consumer at the pin's largest load
cpin CK_SLOW 0 200f

* controller clock, ring and data inputs, estimated
cwctrl CK_SLOW 0 5f
cwctrlring RING_CTRL 0 2f
cwctrlraw RAW 0 2f
