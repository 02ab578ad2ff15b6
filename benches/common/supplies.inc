* Bench supplies

* package and grid resistance with on-chip decoupling, 10 pF a rail
vsupa supa 0 {vdd}
rsupa supa VDDA 10
xdeca VDDA 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
vsupr supr 0 {vddr}
rsupr supr VDDR 10
xdecr VDDR 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* logic supply of the pin drivers and of the reference, kept off VDDA
vdig VDIG 0 {vdd}
