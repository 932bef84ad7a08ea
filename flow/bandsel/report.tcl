# ==============================================================================
# report.tcl    Slack at one Liberty corner and antenna check
# ==============================================================================
# Run by openroad on the routed design, once for each corner.

set ::clock_tree_built 1
read_db $::env(BANDSEL_ODB)
read_liberty $::env(BANDSEL_LIB)
read_sdc $::env(BANDSEL_SDC)
read_spef $::env(BANDSEL_SPEF)

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "antenna_nets [check_antennas]"
