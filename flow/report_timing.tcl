# Routed sar_logic at one corner: slack and the control outputs' delay from the CLK pin
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set corner $::env(FLOW_CORNER)
set ns 1e9

# Worst setup and hold slack over every path
puts [format "setup_slack_%s_ns = %.4f" $corner [expr {[sta::worst_slack_cmd max] * $ns}]]
puts [format "hold_slack_%s_ns = %.4f" $corner [expr {[sta::worst_slack_cmd min] * $ns}]]

# Arrival at the end of the worst path that find_timing_paths gives for these arguments
proc worst_arrival {what args} {
    set ends [find_timing_paths {*}$args]
    if {[llength $ends] == 0} {
        error "no path $what"
    }
    return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

# Latest and earliest arrival at the DAC control ports, counted from the CLK pin's falling edge
set half [expr {[get_property [get_clocks clk] period] / 2.0}]
set latest 0.0
set earliest 1e9
foreach port [get_ports {dac_p[*] dac_n[*] track conv}] {
    foreach edge {rise fall} {
        set name [get_full_name $port]
        set late [worst_arrival "to $name ($edge, max)" -path_delay max -${edge}_to $port]
        set early [worst_arrival "to $name ($edge, min)" -path_delay min -${edge}_to $port]
        set latest [expr {max($latest, $late)}]
        set earliest [expr {min($earliest, $early)}]
    }
}
puts [format "control_delay_max_%s_ns = %.4f" $corner [expr {$latest - $half}]]
puts [format "control_delay_min_%s_ns = %.4f" $corner [expr {$earliest - $half}]]

# The one flip-flop whose name starts with prefix
proc cell_named {prefix} {
    set found {}
    foreach cell [get_cells *] {
        if {[string first $prefix [get_full_name $cell]] == 0
            && [string match "sg13g2_df*" [get_property $cell ref_name]]} {
            lappend found $cell
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] flip-flops named $prefix*"
    }
    return [lindex $found 0]
}

# Flops whose D pin the comparator's outputs reach, one per decision
foreach name {comp_p comp_n} {
    set ends [find_timing_paths -from [get_ports $name] -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint]
    set pins {}
    foreach end $ends {
        lappend pins [get_full_name [get_property [lindex [get_property $end points] end] pin]]
    }
    puts [format "decision_d_pins_%s_%s = %d" $name $corner [llength [lsort -unique $pins]]]
}

# Each step enable against its decision flop's Q, at the step's control ports
# The controls are glitch-free only if the enable's earliest rising edge comes after
# the decision's latest edge. Both flops hang on one gated clock, so its clock paths
# are timed without the derate, which would otherwise set the early and the late
# edge of one shared buffer against each other.
set_timing_derate -clock -early 1.0
set_timing_derate -clock -late 1.0
set margin 1e9
for {set step 0} {$step < 10} {incr step} {
    set enable [cell_named "decisions\[$step\].enable.set\$"]
    set decision [cell_named "decisions\[$step\].captured\$"]
    if {$step < 9} {
        set ports [get_ports [list "dac_p[[expr {2 * $step}]]" "dac_p[[expr {2 * $step + 1}]]" \
                                   "dac_n[[expr {2 * $step}]]" "dac_n[[expr {2 * $step + 1}]]"]]
    } else {
        set ports [get_ports {dac_p[18] dac_n[18]}]
    }
    foreach port $ports {
        set name [get_full_name $port]
        set rising [get_pins -of_objects $enable -filter "direction == output"]
        set early [worst_arrival "from [get_full_name $enable] to $name (min)" \
                       -from $enable -rise_through $rising -to $port -path_delay min]
        set late [worst_arrival "from [get_full_name $decision] to $name (max)" \
                      -from $decision -to $port -path_delay max]
        set margin [expr {min($margin, $early - $late)}]
    }
}
puts [format "enable_after_decision_%s_ns = %.4f" $corner $margin]
