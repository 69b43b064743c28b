# Frame counter constraints

current_design pc_frame_counter

# Clock of 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# DEC comes from the comparator a few nanoseconds after the rising edge, and the outputs are read by
# logic elsewhere on the chip, so 20% of the period is left outside the block on either side.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay  $io_delay -clock clk [get_ports {dec frame_sel}]
set_input_delay  $io_delay -clock clk [get_ports rst_n]
set_output_delay $io_delay -clock clk [all_outputs]

# Loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Derate of 5% on cell and wire delays
set_timing_derate -early 0.95
set_timing_derate -late 1.05
