# Routed controller timing at one corner

# Load the routed design
read_liberty $::env(CTRL_LIBERTY)
read_verilog $::env(CTRL_NETLIST)
link_design $::env(CTRL_DESIGN)
read_spef $::env(CTRL_SPEF)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

proc register_clock_pin {cell} {
    return [get_pins -quiet -of_objects $cell -filter "is_register_clock"]
}

# Trace a clock pin back to a port or a register output
# The walk passes buffers and inverters only, and counts the inversions.
proc trace_clock {pin} {
    set inversions 0
    for {set step 0} {$step < 32} {incr step} {
        set net [get_nets -of_objects $pin]
        set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
        set ports [get_ports -quiet -of_objects $net]
        if {[llength $drivers] == 0 && [llength $ports] == 1} {
            return [list $ports $inversions port]
        }
        if {[llength $drivers] != 1} {
            return {}
        }
        set cell [get_cells -of_objects $drivers]
        if {[llength [register_clock_pin $cell]] == 1} {
            return [list $drivers $inversions register]
        }
        set inputs [get_pins -quiet -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} {
            return {}
        }
        set sense [get_property [get_timing_edges -from $inputs -to $drivers] sense]
        if {$sense eq "negative_unate"} {
            incr inversions
        } elseif {$sense ne "positive_unate"} {
            return {}
        }
        set pin $inputs
    }
    return {}
}

# Find the master edges on which a register output toggles
# A divide-by-two output toggles on every active edge of its register, which
# is the rising or the falling edge of the master at the clock source. An
# output named Q_N starts one master period later.
proc divider_edges {source output} {
    set trace [trace_clock $source]
    if {$trace eq {}} {
        error "sta: cannot trace the clock of [get_full_name $source] to its source"
    }
    set inversions [lindex $trace 1]
    set arcs [get_timing_edges -from $source -to $output]
    set active [[lindex [[lindex $arcs 0] timing_arcs] 0] from_edge_name]
    set first [expr {($active eq "rise") == ($inversions % 2 == 0) ? 1 : 2}]
    if {[string match "*_N" [get_property $output lib_pin_name]]} {
        incr first 2
    }
    return [list $first [expr {$first + 2}] [expr {$first + 4}]]
}

# Clock the ripple divider
# Each divider stage is clocked by the stage before it, which no clock of the
# SDC reaches, and synthesis names those pins. Every register output that
# clocks another register therefore gets a generated clock here, at half the
# rate of its own clock. The flow runs without them, because the tree builder
# crashes on a generated clock at a divider's own output.
set root [dict create]
set added 1
while {$added} {
    set added 0
    foreach clock_pin [all_registers -clock_pins] {
        if {[llength [get_property $clock_pin clocks]] > 0} {
            continue
        }
        set trace [trace_clock $clock_pin]
        if {$trace eq {}} {
            continue
        }
        lassign $trace output inversions kind
        if {$kind ne "register"} {
            continue
        }
        set source [register_clock_pin [get_cells -of_objects $output]]
        set masters [get_property $source clocks]
        if {[llength $masters] != 1} {
            continue
        }
        set master [get_full_name $masters]
        set name "divided_[dict size $root]"
        set edges [divider_edges $source $output]
        create_generated_clock -name $name -source $source -master_clock $master \
            -edges $edges $output
        if {[dict exists $root $master]} {
            dict set root $name [dict get $root $master]
        } else {
            dict set root $name $master
        }
        puts "sta: generated clock $name on [get_full_name $output] from $master, edges $edges"
        set added 1
    }
}
set_propagated_clock [all_clocks]

# Cut a divider off from the other clocks
# Its stages are as asynchronous to them as their master is. A second
# set_clock_groups left the last stage timed against ck_slow in this OpenSTA,
# so false paths cut them instead.
foreach master [lsort -unique [dict values $root]] {
    set family [list $master]
    dict for {name origin} $root {
        if {$origin eq $master} {
            lappend family $name
        }
    }
    set others {}
    foreach clock [all_clocks] {
        if {[lsearch -exact $family [get_full_name $clock]] < 0} {
            lappend others [get_full_name $clock]
        }
    }
    if {[llength $others] > 0} {
        set_false_path -from [get_clocks $family] -to [get_clocks $others]
        set_false_path -from [get_clocks $others] -to [get_clocks $family]
    }
}

# Check the constraints
puts "sta: check_setup"
check_setup -verbose -no_clock -unconstrained_endpoints -loops -generated_clocks
puts "sta: end of check_setup"

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta: done"
