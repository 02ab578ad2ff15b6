# Ripple divider constraints

create_clock -name ring -period 2.0 [get_ports ring]
set_false_path -from [get_ports rst_n]
set_output_delay -clock ring 0.0 [get_ports tick]
