# ------------------------------------------------------------------
# post_cts.tcl  timing repair against the built clock tree
# ------------------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
