current_design wardscan_seq

# clock
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.010 $outputs

# Inputs come from the bench or the comparator's down shifter, and outputs go to the
# level shifters' sg13g2 buffers, so each side gets a fifth of the period.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
