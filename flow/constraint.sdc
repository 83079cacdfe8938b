# =============================================================================
# constraint.sdc  Timing constraints of the calibration logic
# =============================================================================

set period 250.0

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty 0.2 [get_clocks clk_ref]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outputs [get_ports {code[*] done fail tc[*] tc_done tc_fail}]
set_output_delay -clock clk_ref -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk_ref -min 0.0                    $outputs

# The reset is asserted asynchronously and released through the two-flop
# synchroniser, so no path from the port is timed.
set_false_path -from [get_ports rst_n]

# The oscillator clock is sampled by the three-flop synchroniser and has no
# phase relation to clk_ref.
set_false_path -from [get_ports clk_osc]

# tc_sample is sampled by its own two-flop synchroniser on clk_ref.
set_false_path -from [get_ports tc_sample]

# tc_in is loaded in reset and passes to tc until then, and temp is taken
# three reference cycles after the rising edge of tc_sample. Both must hold
# still around those times, so no path from them is timed.
set_false_path -from [get_ports {tc_in[*] temp[*]}]
