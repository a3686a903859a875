* TRIM LOGIC
* The SAR runs in Icarus through d_cosim, and its outputs reach aquel through the kit cells
* that the flow places on them. The deck drives clk, rst_src, start_src, load_src and
* code_in4_src to code_in0_src. The input bridge gets an explicit 10 ps delay and the output
* bridge 50 ps edges, because their 1 ns defaults would eat into the half-period budget. The
* SAR's own 650 ps is its clock tree and register up to the drivers' inputs, as the flow
* times them at the kit's slow corner.
.include benches/lib/code_drivers.inc
aadc [load_src code_in4_src code_in3_src code_in2_src code_in1_src code_in0_src start_src rst_src comp_sar clk]
+ [load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d start_d rst_d comp_d clk_d] logic_in
.model logic_in adc_bridge in_low = {vdd_logic / 2} in_high = {vdd_logic / 2} rise_delay = 10p fall_delay = 10p
asar [load_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d start_d rst_d comp_d clk_d]
+ [busy_d done_d code4_d code3_d code2_d code1_d code0_d] null sar
.model sar d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/trim_sar.vvp"] delay = 650p
adac [code0_d code1_d code2_d code3_d code4_d done_d busy_d] [code0_sar code1_sar code2_sar code3_sar code4_sar done busy_sar] logic_out
.model logic_out dac_bridge out_low = 0 out_high = {vdd_logic} out_undef = {vdd_logic / 2} input_load = 1e-15 t_rise = 50p t_fall = 50p
cdone done 0 5f
