read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design sar_logic
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
