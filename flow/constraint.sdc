# Weylock logic constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# fdiv reaches 240 MHz in band 0 at the fast corner
create_clock -name fdiv -period 4.0 [get_ports fdiv]

# The fastest chain ring measured (1.95 ns at ff, code 0) divided by 16 gives 31.2 ns. The prescaler is rated
# to 1.3 times that ring frequency, so mon_clk is timed at 24 ns.
create_clock -name mon_clk -period 24.0 [get_ports mon_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set control_outputs [get_ports {vco_en hold sel[*] pfd_en band[*] m[*] mon_en mon_cal mon_code[*] locked}]
set bus_outputs [get_ports {reg_rdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# The control outputs run about 100 um to switch gates in the VCO bank, pump and DAC
set_load 0.02 $control_outputs
set_load 0.01 $bus_outputs

# Gray counter crossings
# Each counter changes one bit an edge and is taken through two flip-flops on ref_clk. The skew between
# its bits must stay under one source period, so the crossing is bounded by that period and its hold
# check is dropped.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_clk]
set_max_delay 24.0 -ignore_clock_latency -from [get_clocks mon_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks mon_clk] -to [get_clocks ref_clk]

# rst_n is asynchronous to every clock. The ref domain releases it through two flip-flops, and a fast
# counter that leaves reset one edge early or late only shifts a count whose differences are used.
set_false_path -from [get_ports rst_n]

# Register bus, budgeted against the mean ref_clk arrival
set outside [at_mean_arrival ref_clk]

# The bus master's flip-flop and its route to the IP take up to 6 ns, and no less than 0.3 ns at the fast corner
set_input_delay {*}$outside -max 6.0 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$outside -min 0.3 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]

# reg_rdata is read in the same cycle, so 6 ns are kept for the route back and the master's setup
set_output_delay {*}$outside -max 6.0 $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# mon_q settles within 1 ns of the latch clock, which the variable chain delays by about 1 to 2.5 ns
set_input_delay {*}$outside -max 3.5 [get_ports mon_q]
set_input_delay {*}$outside -min 0.5 [get_ports mon_q]

# Analog controls must settle within half a reference period, so pfd_en and hold never move near a
# rising ref edge at the PFD
set_output_delay {*}$outside -max 10.0 $control_outputs
set_output_delay {*}$outside -min 0.0 $control_outputs
