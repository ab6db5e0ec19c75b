# sar_logic timing constraints
current_design sar_logic

set period 3.906
create_clock -name clk -period $period [get_ports clk]

# Sign-off derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
# COMP comes from the SR latch's output inverters, the controls go to kit inverters.
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Comparator decision, at most 1.5 ns after the CLK pin rises
# The falling edge captures it, so the logic has the rest of the half cycle.
set decision_ports [get_ports {comp_p comp_n}]
set_input_delay -clock clk -max 1.5 $decision_ports
set_input_delay -clock clk -min 0.1 $decision_ports

# DAC controls, TRACK and CONV, launched on the falling edge
# The d_cosim bridges of the converter give each 0.45 ns at the slow supply.
set control_budget 0.45
set control_ports [get_ports {dac_p[*] dac_n[*] track conv}]
set_output_delay -clock clk -clock_fall -max [expr {$period - $control_budget}] $control_ports
set_output_delay -clock clk -clock_fall -min 0 $control_ports

# SAMPLE, launched on the rising edge with the same budget
set_output_delay -clock clk -max [expr {$period - $control_budget}] [get_ports sample]
set_output_delay -clock clk -min 0 [get_ports sample]

# Code and VALID, read half a cycle after the rising edge
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {dout[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] valid}]

# Reset is asserted asynchronously and released through the synchronizer
set_false_path -from [get_ports rst_n]

# Trim pins are static, set once on the production tester before conversions start
set_false_path -from [get_ports {trim[*]}]
