# the SDC's port delays follow the built tree only once it is read again
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
