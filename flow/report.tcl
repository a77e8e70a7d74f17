# Routed logic at one corner

set corner $::env(WEYLOCK_CORNER)
set out $::env(WEYLOCK_OUT)

source [file join [file dirname [info script]] checks.tcl]

read_liberty $::env(WEYLOCK_LIB)
read_db $::env(WEYLOCK_ODB)

if {$::env(WEYLOCK_MODE) eq "probes"} {
    # List every instance output for the replay's dump, which adds the ports itself
    set probes [open $out.vh w]
    set count 0
    foreach pin [get_pins * -filter "direction==output"] {
        set instance [get_full_name [get_cells -of_objects $pin]]
        puts $probes "\$dumpvars(0, replay_tb.dut.\\$instance .[get_property $pin lib_pin_name]);"
        incr count
    }
    close $probes
    puts "probes: $count instance outputs"
    exit
}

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
    # Clocks in lock at N=16, with mon_clk left to the trace because it runs only in calibration
    create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
    create_clock -name fdiv -period 20.0 [get_ports fdiv]
    set_propagated_clock [all_clocks]

    # Take the activity of every driver from the replay on this netlist
    read_vcd -scope replay_tb/dut $::env(WEYLOCK_VCD)

    # Count the drivers whose activity came from the trace or from a clock
    set drivers [concat [get_pins * -filter "direction==output"] [get_ports * -filter "direction==input"]]
    set annotated 0
    foreach driver $drivers {
        if {[lindex [get_property $driver activity] 2] in {vcd clock}} {
            incr annotated
        }
    }
    puts $results "drivers [llength $drivers]"
    puts $results "annotated_drivers $annotated"

    report_power > $out.rpt
    report_activity_annotation >> $out.rpt
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    puts $results "power_mw [expr {$total * 1e3}]"
}

close $results
