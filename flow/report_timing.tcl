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

# Arrival at an output port on its worst path
proc port_arrival {port edge delay} {
    set ends [find_timing_paths -path_delay $delay -${edge}_to $port]
    if {[llength $ends] == 0} {
        error "no $delay path to [get_full_name $port] ($edge)"
    }
    return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

# Latest and earliest arrival at the DAC control ports, counted from the CLK pin's falling edge
set half [expr {[get_property [get_clocks clk] period] / 2.0}]
set latest 0.0
set earliest 1e9
foreach port [get_ports {dac_p[*] dac_n[*] track conv}] {
    foreach edge {rise fall} {
        set late [port_arrival $port $edge max]
        set early [port_arrival $port $edge min]
        set latest [expr {max($latest, $late)}]
        set earliest [expr {min($earliest, $early)}]
    }
}
puts [format "control_delay_max_%s_ns = %.4f" $corner [expr {$latest - $half}]]
puts [format "control_delay_min_%s_ns = %.4f" $corner [expr {$earliest - $half}]]
