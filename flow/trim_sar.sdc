current_design trim_sar_top

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DRIVE
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The comparator's output inverter (NMOS 2 um, PMOS 4 um, both 0.13 um) is stronger than
# inv_2 and weaker than inv_4, so the weaker one stands for it.
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports comp]

# LOADS
# Charge of a full logic step over vdd, slow corner, extracted core (python3 flow/code_loads.py,
# or make code-loads). Each includes the wire estimate of aquel's netlist. comp's is the wire
# alone, because its receiver cell is in this design.
set_load 0.02 [all_outputs]
set_load 0.9218 [get_ports {code[4]}]
set_load 0.4864 [get_ports {code[3]}]
set_load 0.2163 [get_ports {code[2]}]
set_load 0.1290 [get_ports {code[1]}]
set_load 0.0766 [get_ports {code[0]}]
set_load 0.0092 [get_ports busy]
set_load 0.005 [get_ports comp]

# COMPARATOR
# comp changes only after the falling edge, when the StrongARM decides and the SR latch
# flips. The comparator and its wire get 2.5 ns and the SAR keeps 2.5 ns to the rising edge.
set_input_delay -clock clk -clock_fall -max 2.5 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# START, RESET AND LOAD
# They come from a register outside the macro on the same clock, given 3 ns for its
# clock-to-output and the wire.
set_input_delay -clock clk -max 3.0 [get_ports {start rst_n load code_in[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {start rst_n load code_in[*]}]

# TRIM CODE
# The comparator decides on the falling edge. By then the sense node (time constant up to
# 1.2 ns) must be within 1.75 mV, the smallest decision that the trim timing names, of the
# largest trial step (8 LSB, 43 mV at the comparator). That takes ln(43.2 / 1.75) = 3.2 time
# constants, 3.85 ns, so the code must settle 1.15 ns after the rising edge. The drivers are
# sized so that every line switches together.
set_output_delay -clock clk -clock_fall -max 3.85 [get_ports {code[*]}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {code[*]}]

# A slow ramp would turn the DAC switches on late, so the code's own edge is bounded too.
set_max_transition 0.4 [get_ports {code[*]}]

# DONE AND BUSY
# done goes to a pin read on the next rising edge. busy switches the sense divider's vref
# leg, which the first cycle of a search only settles.
set_output_delay -clock clk -max 3.0 [get_ports {done busy}]
set_output_delay -clock clk -min 0.0 [get_ports {done busy}]
