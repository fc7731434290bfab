# Timing and antenna figures of the routed control logic, at the flow's slow and fast corners
# Reads the flow's final database, constraints and extracted parasitics (RESULTS is their folder).
set results $::env(RESULTS)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# worst slack over both corners, each printed first
set setup 1e30
set hold 1e30
foreach corner {slow fast} {
    set s [worst_slack -max -corner $corner]
    set h [worst_slack -min -corner $corner]
    puts "corner $corner: setup slack [format %.3f $s] ns, hold slack [format %.3f $h] ns"
    set setup [expr {min($setup, $s)}]
    set hold [expr {min($hold, $h)}]
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# dout into the flop on each clock edge
# Each capture is half a clock after the strobe it reads (the falling-edge flop takes the rising
# strobe's decision and the rising-edge flop the falling strobe's), so the paths are selected by capture
# edge. Selecting by the launching edge through the dout net crashes this OpenROAD build.
foreach edge {rise fall} {
    report_checks -path_delay max -corner slow -from [get_ports dout] -${edge}_to [get_clocks clk] \
        -format full_clock_expanded -digits 3
    report_checks -path_delay min -corner fast -from [get_ports dout] -${edge}_to [get_clocks clk] \
        -format full_clock_expanded -digits 3
}
set antenna [check_antennas]
puts "antenna_nets = $antenna"
puts "setup_slack_ns = [format %.3f $setup]"
puts "hold_slack_ns = [format %.3f $hold]"
