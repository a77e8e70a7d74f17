# Routed logic at one corner

set corner $::env(WEYLOCK_CORNER)
set out $::env(WEYLOCK_OUT)

source [file join [file dirname [info script]] checks.tcl]

read_liberty $::env(WEYLOCK_LIB)
read_db $::env(WEYLOCK_ODB)
read_spef $::env(WEYLOCK_SPEF)
set results [open $out.txt w]

if {$::env(WEYLOCK_MODE) eq "timing"} {
    set ::clock_tree_built 1
    read_sdc $::env(WEYLOCK_SDC)

    # Read the parasitics again because the SDC sets port loads after the first read
    read_spef $::env(WEYLOCK_SPEF)

    # Report the paths and checks
    report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $out.rpt
    report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $out.rpt
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out.rpt
    check_setup -verbose >> $out.rpt

    puts $results "setup_ns [worst_slack -max]"
    puts $results "hold_ns [worst_slack -min]"

    # Count the design rule violators and the constraint gaps. The counts must follow
    # report_check_types, which sets up the checkers that they use, or OpenROAD crashes.
    puts $results "slew_pins [sta::max_slew_violation_count]"
    puts $results "capacitance_pins [sta::max_capacitance_violation_count]"
    puts $results "fanout_pins [sta::max_fanout_violation_count]"
    foreach category {unclocked unconstrained loops} {
        puts $results "${category}_count [setup_check_count $category]"
    }

    # Count antenna violations once, at the slow corner
    if {$corner eq "slow"} {
        puts $results "antenna_nets [check_antennas -report_file $out-antenna.rpt]"
    }
} else {
    # Clocks for power
    create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
    create_clock -name fdiv -period 5.0 [get_ports fdiv]
    set_propagated_clock [all_clocks]

    # Activity in lock with the monitor idle. Data inputs toggle 0.1 times a ref_clk cycle (0.005 per ns),
    # rst_n stays high, mon_clk is stopped, and the register activity is propagated from there. The density
    # is given in transitions per ns because -activity counts against the fastest clock, which is fdiv.
    set_power_activity -input -density 0.005
    set_power_activity -input_ports {rst_n mon_clk} -density 0.0

    report_power > $out.rpt
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    puts $results "power_mw [expr {$total * 1e3}]"
}

close $results
