read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_OUT).spef
read_spef $::env(FLOW_OUT).spef

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(FLOW_SDC)

# TIMING
report_worst_slack -max -digits 4 > $::env(FLOW_OUT).slack.rpt
report_worst_slack -min -digits 4 >> $::env(FLOW_OUT).slack.rpt
report_checks -path_delay max -sort_by_slack -format full_clock_expanded -digits 3 > $::env(FLOW_OUT).setup.rpt
report_checks -path_delay min -sort_by_slack -format full_clock_expanded -digits 3 > $::env(FLOW_OUT).hold.rpt
check_setup -verbose > $::env(FLOW_OUT).check.rpt

# POWER
# Each data input makes 0.1 transitions per cycle of the fastest clock (pclk),
# and both clocks run at the periods of the SDC.
set_power_activity -input -activity 0.1
report_power -digits 4 > $::env(FLOW_OUT).power.rpt
