# ==============================================================================
# constraint.sdc    Clocks and crossings of bandsel
# ==============================================================================

current_design bandsel

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# refclk is 104 MHz at most and pdiv 2.9 GHz / 16 at most.
create_clock -name refclk -period 9.6 [get_ports refclk]
create_clock -name pdiv   -period 5.5 [get_ports pdiv]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Sign-off times each Liberty corner with a 5% derate, so the flow repairs
# against the same derate.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Every crossing is synchronised. The Gray count is still held to one pdiv
# period, so that no more than one of its bits can be in flight when refclk
# samples it.
set_max_delay 5.5 -ignore_clock_latency -from [get_clocks pdiv]   -to [get_clocks refclk]
set_max_delay 5.5 -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks pdiv]
set_false_path -hold -from [get_clocks pdiv]   -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks pdiv]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The inputs are set by the user without a clock and are synchronised, or
# pass to the macro's pins without one.
set_false_path -from [get_ports {rst_n manual en b1_pin b0_pin}]
set_output_delay 0.0 -clock refclk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {refclk pdiv rst_n manual en b1_pin b0_pin}]
