# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1): the SDC read again with the tree built, so that
# its clocks are propagated, then the flow's own timing repair at both corners and legalisation.
set ::clock_tree_built 1
source $::env(ONILCK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
