current_design trim_sar

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# COMPARATOR
# comp changes only after the falling edge, when the StrongARM decides and the SR latch
# flips. The comparator and its wire get 2.5 ns and the SAR keeps 2.5 ns to the rising edge.
set_input_delay -clock clk -clock_fall -max 2.5 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# START AND RESET
# Both come from a register outside the macro on the same clock, given 3 ns for its
# clock-to-output and the wire.
set_input_delay -clock clk -max 3.0 [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n}]

# STORED CODE
# load and code_in come from the register that drives start, with the same budget.
set_input_delay -clock clk -max 3.0 [get_ports {load code_in[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {load code_in[*]}]

# TRIM CODE
# The code must settle within 1.5 ns of the rising edge, so that the DAC and the sense node
# (time constant up to 1.2 ns) get 3.5 ns before the comparator decides on the falling edge.
set_output_delay -clock clk -clock_fall -max 3.5 [get_ports {code[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {code[*]}]

# DONE AND BUSY
# done goes to a pin read on the next rising edge. busy switches the sense divider's vref
# leg, which the first cycle of a search only settles.
set_output_delay -clock clk -max 3.0 [get_ports {done busy}]
set_output_delay -clock clk -min 0.0 [get_ports {done busy}]
