Trim set on a parameter line
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param trim3=0 trim2=1 trim1=1 trim0=0 t_en=50n
.csparam trim_code={(trim3 > 0.5 ? 8 : 0) + (trim2 > 0.5 ? 4 : 0) + (trim1 > 0.5 ? 2 : 0) + (trim0 > 0.5 ? 1 : 0)}
.include benches/common/core.inc
.control
tran 0.1n 1u
destroy all
op
.endc
.end
