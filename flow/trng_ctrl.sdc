# Controller timing constraints

current_design trng_ctrl

# Clocks
# CK_SLOW at the shortest period that the specification allows. The ring runs
# at 0.65 ns at the fastest end of its budget, which only fast transistors
# reach, so the slow corner's timing sets RING_PERIOD_NS to the fastest ring
# that slow transistors give (1.45 ns, 8 % under the duty bench's 1.57 ns at
# ss, 1.62 V, 0 C).
if {[info exists ::env(RING_PERIOD_NS)]} {
    set ring_period $::env(RING_PERIOD_NS)
} else {
    set ring_period 0.65
}
create_clock -name ck_slow -period 75.0 [get_ports clk]
create_clock -name ring -period $ring_period [get_ports ring]

# The ring logic only bounds the wait for a stopped CK_SLOW. It reaches the
# CK_SLOW logic through the core enable alone, which clears the synchroniser.
set_clock_groups -asynchronous -group [get_clocks ck_slow] -group [get_clocks ring]

# Input drive
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# RAW from the sampler
# The sampler is a dfxtp_1 on the rising edge of CK_SLOW, so RAW arrives one
# CLK to Q after that edge. The retiming flop takes it on the falling edge,
# which gives the half-period check without an exception. CLK to Q rise, the
# later edge, from the kit's Liberty, table cell_rise of pin Q:
#   max 0.878 ns, sky130_fd_sc_hd__ss_n40C_1v60.lib (0.224 ns CLK slew, 13.2 fF)
#   min 0.171 ns, sky130_fd_sc_hd__ff_n40C_1v95.lib (0.010 ns CLK slew, 1.5 fF)
set_input_delay -clock ck_slow -max 0.878 [get_ports raw]
set_input_delay -clock ck_slow -min 0.171 [get_ports raw]

# Asynchronous inputs
# EN acts through asynchronous clears and sets and through the core enable,
# which rises with it, and its release passes two CK_SLOW flops.
set_false_path -from [get_ports en]
# DEC is taken only while the controller is held in reset, and held for the wake.
set_false_path -from [get_ports {dec[*]}]
# RST_N is the power-on reset, released with CK_SLOW stopped or just after its falling edge.
set_false_path -from [get_ports rst_n]

# BIT, VALID and ALARM
# They change after the rising edge of CK_SLOW and the consumer takes them on
# the falling edge.
set_output_delay -clock ck_slow -clock_fall -max 2.0 [get_ports {bit_out valid alarm}]
set_output_delay -clock ck_slow -clock_fall -min 0.0 [get_ports {bit_out valid alarm}]
set_load 0.010 [get_ports {bit_out valid alarm}]

# Core enable
# The enable must settle while CK_SLOW is low, before its next rising edge.
set_output_delay -clock ck_slow -max 0.0 [get_ports en_core]
set_output_delay -clock ck_slow -min 0.0 [get_ports en_core]
set_load 0.030 [get_ports en_core]

# Derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
