# one corner alone, as at sign-off
foreach name {RESULTS LIB SDC RCX_RULES RC_SCALE REPORT} {
  if { ![info exists ::env($name)] } { error "sta.tcl: $name is not set" }
}
set report $::env(REPORT)

read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)

# The platform has one set of extraction rules. Wires are scaled from it by RC_SCALE, above 1 at
# the slow corner and below it at the fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
write_spef $report.spef
read_spef $report.spef

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

check_setup -verbose > $report.check
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -digits 4 > $report.setup
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -digits 4 > $report.hold
report_worst_slack -max -digits 4 > $report.slack
report_worst_slack -min -digits 4 >> $report.slack
