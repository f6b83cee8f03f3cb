# Routed self-test slack at one corner

set result $env(FLOW_RESULT)

# Load the routed netlist with one Liberty
read_liberty $env(FLOW_LIBERTY)
read_verilog $result/6_final.v
link_design self_test

# Read the constraints ahead of the parasitics, so that the port loads are annotated
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $result/6_final.spef

# Report the worst paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the figures
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
puts "electrical_violations = $electrical"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
exit
