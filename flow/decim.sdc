# Decimator constraints, 256 kHz modulator clock

set period 3906.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drivers and loads
set inputs [get_ports {rst_n bit_in cal_start chop}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.01 $outputs

# The comparator changes Y within 500 ns of the rising edge, and the
# decimator samples it on the falling edge.
set_input_delay -clock clk -max 500 [get_ports bit_in]
set_input_delay -clock clk -min 0 [get_ports bit_in]

# Host control, the words and CAL, a fifth of the period each. CHOP is
# asynchronous and goes through a synchroniser, but timing it as a host pin
# keeps its first flop constrained and check_setup quiet.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {rst_n cal_start chop}]
set_input_delay -clock clk -min 0 [get_ports {rst_n cal_start chop}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs
