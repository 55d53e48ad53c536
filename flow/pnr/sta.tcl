# Routed sequencer timing at one corner

set results $::env(FLOW_RESULTS)

# Load the routed design with one Liberty
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Set the derate here too, so that the figures never rest on the SDC alone
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
