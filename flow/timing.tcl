# ======================================================================================================================
# timing.tcl  OpenSTA on the routed pll_ctrl at one corner
# ======================================================================================================================

# ---- load
puts "==== corner $::env(TIMING_CORNER)"
puts "==== load"
read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_NETLIST)
link_design pll_ctrl
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ---- constraints
# Inputs without an input delay are left out of the check: fb has no load, rst_n and vwin carry a path bound.
puts "==== constraints"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks -no_output_delay

# ---- worst slacks
puts "==== setup"
report_worst_slack -max -digits 4
puts "==== hold"
report_worst_slack -min -digits 4

# ---- pulse widths
# Every check is listed, so the reader can count violations and see both clocks' registers.
puts "==== pulse width"
report_check_types -min_pulse_width -max_count 100000 -digits 4 -no_line_splits
puts "==== register clock pins"
puts "register_clock_pins [llength [all_registers -clock_pins]]"

# ---- worst paths
puts "==== paths"
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4
puts "==== end"
