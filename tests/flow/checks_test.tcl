# Flow check count tests

source [file join [file dirname [info script]] .. .. flow checks.tcl]

set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Build a block with one unclocked flop, one loop and an output without a delay
set netlist [file join [pwd] checks_test.v]
set file [open $netlist w]
puts $file {module checks (clk, other, d, q, y);
  input clk, other, d;
  output q, y;
  wire a, b, inner;
  sky130_fd_sc_hd__dfxtp_1 timed (.CLK(clk), .D(d), .Q(inner));
  sky130_fd_sc_hd__dfxtp_1 untimed (.CLK(other), .D(inner), .Q(q));
  sky130_fd_sc_hd__nand2_1 first (.A(inner), .B(b), .Y(a));
  sky130_fd_sc_hd__nand2_1 second (.A(a), .B(d), .Y(b));
  sky130_fd_sc_hd__buf_1 out (.A(a), .X(y));
endmodule}
close $file
read_verilog $netlist
link_design checks
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1 -clock clk [get_ports d]
set_output_delay 1 -clock clk [get_ports q]

proc expect {what got want} {
    puts "checks: $what $got, expected $want"
    if {$got != $want} {
        error "checks: $what is $got, not $want"
    }
}

# Count each category, where q is unconstrained too because the unclocked flop launches it
expect "unclocked register pins" [setup_check_count unclocked] 1
expect "unconstrained endpoints" [setup_check_count unconstrained] 3
expect "combinational loops" [setup_check_count loops] 1

# Clock the second flop and constrain y, so both gaps close
create_clock -name other -period 10 [get_ports other]
set_output_delay 1 -clock clk [get_ports y]
expect "unclocked register pins once clocked" [setup_check_count unclocked] 0
expect "unconstrained endpoints once constrained" [setup_check_count unconstrained] 0

# Count fanout violators with the limit at one load: the drivers of d, inner and a each have two.
# The count crashes OpenROAD unless report_check_types has set up its checker first.
report_check_types -max_fanout > /dev/null
expect "fanout violators" [sta::max_fanout_violation_count] 0
set_max_fanout 1 [current_design]
expect "fanout violators at one load" [sta::max_fanout_violation_count] 3

# Refuse a message that can't be read and a count that disagrees with its list
rename sta::check_timing_cmd check_timing_kept
proc sta::check_timing_cmd {args} { return {{{Warning: There are some unclocked register/latch pins.} a/CLK}} }
expect "garbled message refused" [catch {setup_check_count unclocked}] 1
proc sta::check_timing_cmd {args} { return {{{Warning: There are 3 unclocked register/latch pins.} a/CLK}} }
expect "count against its list refused" [catch {setup_check_count unclocked}] 1
proc sta::check_timing_cmd {args} { return {{{Warning: There are 2 unconstrained endpoints.} a/D b/D}} }
expect "another category's message refused" [catch {setup_check_count unclocked}] 1
rename sta::check_timing_cmd ""
rename check_timing_kept sta::check_timing_cmd

file delete $netlist
puts "checks: all passed"
