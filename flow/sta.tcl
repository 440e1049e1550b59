# ============================================================================
# sta.tcl    final timing of the routed sequencer at one corner
# ============================================================================

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# ----------------------------------------------------------------------------
# Paths and worst slacks
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min_max -to [all_outputs] -group_path_count 20 -format end -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
