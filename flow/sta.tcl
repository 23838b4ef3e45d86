foreach lib $::env(STA_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(STA_ODB)

# port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# parasitics after the SDC, because a load set after them is timed wrongly
read_spef $::env(STA_SPEF)

# reports
check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
