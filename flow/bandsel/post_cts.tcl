# ==============================================================================
# post_cts.tcl    Timing repair with the built clock tree
# ==============================================================================
# SDC_FILE is unset by the time this runs, so the constraints come in under
# BANDSEL_SDC.

set ::clock_tree_built 1
read_sdc $::env(BANDSEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
