# ------------------------------------------------------------------------------
# constraint.sdc -- wr_ctrl timing against a virtual clock
# ------------------------------------------------------------------------------

current_design wr_ctrl

# Virtual clock
# The decoder has no register and its pins are static. It is timed against
# the 10 ns period of the 100 MHz logic that shares the 1.2 V rail in the
# system bench, so a pin written on any edge of such a clock settles within
# one cycle. The regulator's loop takes microseconds to follow a change.
set clk_period 10.0
create_clock -name vclk -period $clk_period

# Pin budgets
# The register that writes an input and the wire from the readout logic take
# 30 % of the cycle, and 30 % is left beyond each output. The early budgets
# are zero, so the hold figure is the decoder's own shortest path.
set io_delay [expr {0.3 * $clk_period}]
set_input_delay  -max $io_delay -clock vclk [all_inputs]
set_output_delay -max $io_delay -clock vclk [all_outputs]
set_input_delay  -min 0.0       -clock vclk [all_inputs]
set_output_delay -min 0.0       -clock vclk [all_outputs]

# Drive and loads
# Loads are the gate width on each net (1.5 fF/um) plus the wire across the
# drawn core (0.2 fF/um). hv switches fourteen slices and both bleed legs.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.50 [get_ports hv]
set_load 0.20 [get_ports hvb]
set_load 0.05 [get_ports {on onb sel* selb*}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
