# ======================================================================================================================
# pll_ctrl.sdc  Timing constraints of pll_ctrl
# ======================================================================================================================

# --------------------------------------------------------------------------------------------------------------------
# Clocks
# --------------------------------------------------------------------------------------------------------------------
# REF is taken with a duty of 45 to 55 %, as in the logic bench, and its high pulse at 45 %. Every flop uses the
# rising edge alone.
set ref_period  8.000
set ref_high    3.600
create_clock -name ref -period $ref_period -waveform [list 0 $ref_high] [get_ports ref_clk]

# FBC is N VCO periods long and high for 7.88 to 7.94 of them at every point the divider bench measured. The
# clock is taken at N = 30 and 4.5 GHz, beyond band 0 with VTUNE at the rail (about 4.3 GHz at ff, extrapolated
# from the window edge) and beyond the divider's own limit at ss (4.4 GHz), because VTUNE can reach a rail in
# acquisition before VWIN parks the loop. Both pulses are then shorter than any the divider gives at N = 30 or
# 31. DIV codes below 30 give a faster FBC and are not covered.
set fbc_period  6.667
set fbc_high    1.750
create_clock -name fbc -period $fbc_period -waveform [list 0 $fbc_high] [get_ports fbc]

# jitter and margin
set_clock_uncertainty -setup 0.100 [all_clocks]
set_clock_uncertainty -hold  0.050 [all_clocks]

# --------------------------------------------------------------------------------------------------------------------
# Derate
# --------------------------------------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# --------------------------------------------------------------------------------------------------------------------
# Drivers
# --------------------------------------------------------------------------------------------------------------------
set bus_inputs [get_ports {we addr[*] wdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X  [get_ports {ref_clk rst_n we addr[*] wdata[*]}]
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y  [get_ports fbc]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y  [get_ports {vwin amp_hi}]

# route from the divider, the pump's window comparator and the amplitude comparator
set_load 0.040 [get_ports fbc]
set_load 0.020 [get_ports {vwin amp_hi}]

# fb has no load in pll_ctrl and is left unconstrained

# --------------------------------------------------------------------------------------------------------------------
# Register port
# --------------------------------------------------------------------------------------------------------------------
# The PHY's register bus launches and captures on REF, with a quarter period outside on each side. The minimum
# gives no credit for the bus's own clock tree.
set_input_delay  -clock ref -max 2.000 $bus_inputs
set_input_delay  -clock ref -min 0.000 $bus_inputs
set_output_delay -clock ref -max 2.000 [get_ports rdata[*]]
set_output_delay -clock ref -min 0.000 [get_ports rdata[*]]

# --------------------------------------------------------------------------------------------------------------------
# Analog controls
# --------------------------------------------------------------------------------------------------------------------
# The controls are static levels, so each must only settle within the REF cycle that sets it. Loads are the gates
# each drives at 1.8 fF/um of width (sg13_lv_nmos, on) plus 200 um of route at 0.2 fF/um.
set controls [get_ports {p[*] band[*] icp[*] amp[*] tail_en cp_en vforce locked lol cal_fail}]
set_output_delay -clock ref -max 0.000 $controls
set_output_delay -clock ref -min 0.000 $controls

set_load 0.045 [get_ports p[*]]
set_load 0.130 [get_ports band[0]]
set_load 0.200 [get_ports band[1]]
set_load 0.365 [get_ports band[2]]
set_load 0.905 [get_ports tail_en]
set_load 0.050 [get_ports icp[*]]
# the amplitude cell's trim code is taken as a load like the pump's code inputs until that cell is drawn
set_load 0.050 [get_ports amp[*]]
set_load 0.070 [get_ports cp_en]
set_load 0.075 [get_ports vforce]
set_load 0.020 [get_ports {locked lol cal_fail rdata[*]}]

# --------------------------------------------------------------------------------------------------------------------
# Crossings and asynchronous inputs
# --------------------------------------------------------------------------------------------------------------------
# The only FBC-to-REF paths are the Gray count bits into their first REF flops. They are held to one FBC period,
# so the captured count is never more than one step off. Hold has no meaning across the two unrelated clocks.
set gray_launch  [all_registers -clock fbc]
set gray_capture [all_registers -clock ref]
set_max_delay $fbc_period -ignore_clock_latency -from $gray_launch -to $gray_capture
set_false_path -hold -from $gray_launch -to $gray_capture

# rst_n is asynchronous and reaches only the clear pins of the two release synchronisers (two flops on REF, two
# on FBC), which take its release again on their own clock. The path is bounded to one REF period.
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# vwin comes from the window comparator with no relation to REF and reaches only the first flop of its two-flop
# synchroniser. The zero input delay puts that flop under a clock, and the path is bounded to half a REF period.
set_input_delay 0 -clock ref [get_ports vwin]
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from [get_ports vwin]
set_false_path -hold -from [get_ports vwin]

# amp_hi comes from the amplitude comparator with no relation to REF and, like vwin, reaches only the first flop
# of its own two-flop synchroniser.
set_input_delay 0 -clock ref [get_ports amp_hi]
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from [get_ports amp_hi]
set_false_path -hold -from [get_ports amp_hi]
