* Static pins on the bench

* two kit inverters, one driving high and one low
* Each static pin is tied to one of them through 1 Ohm, the other through
* 1 TOhm, as its bit selects.
vpinhi_n pinhi_n 0 0
vpinlo_n pinlo_n 0 {vdd}
xdrvhi pinhi_n 0 0 VDIG VDIG PIN_HI sky130_fd_sc_hd__inv_1
xdrvlo pinlo_n 0 0 VDIG VDIG PIN_LO sky130_fd_sc_hd__inv_1
