# Worst slacks of the finished block with one corner loaded, as CORNERS names it,
# on the flow's own extracted parasitics.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4 > $::env(REPORTS_DIR)/slack_$::env(CORNERS)_max.rpt
report_checks -path_delay min -group_path_count 3 -digits 4 > $::env(REPORTS_DIR)/slack_$::env(CORNERS)_min.rpt
