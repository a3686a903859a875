AQUEL load: whole driver resets, then loads codes 5 and 26, DC swing after each load
.include benches/lib/harness.inc
.include benches/lib/supplies.inc

.csparam vlogic = {vdd_logic}

* DATA INPUT
* Static +-300 mV on the pins, flipped once after each load.
vstimp stimp mid pwl(0 0.3 57n 0.3 57.1n -0.3 127n -0.3 127.1n 0.3)
vstimn stimn mid pwl(0 -0.3 57n -0.3 57.1n 0.3 127n 0.3 127.1n -0.3)

* CLOCK AND CONTROL
* Rising edges every 10 ns from 0. rst_n rises between edges, load is high for exactly one
* rising edge each time (30 ns and 100 ns), and start stays low.
vclk clk_src 0 pulse(0 {vdd_logic} 0 50p 50p 4.95n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd_logic})
vstart start_src 0 dc 0
vload load_src 0 pwl(0 0 21n 0 21.1n {vdd_logic} 31n {vdd_logic} 31.1n 0
+ 91n 0 91.1n {vdd_logic} 101n {vdd_logic} 101.1n 0)
* code_in is 5 (00101) up to 85 ns and 26 (11010) after, so every bit changes.
vcin4 code_in4_src 0 pwl(0 0 85n 0 85.1n {vdd_logic})
vcin3 code_in3_src 0 pwl(0 0 85n 0 85.1n {vdd_logic})
vcin2 code_in2_src 0 pwl(0 {vdd_logic} 85n {vdd_logic} 85.1n 0)
vcin1 code_in1_src 0 pwl(0 0 85n 0 85.1n {vdd_logic})
vcin0 code_in0_src 0 pwl(0 {vdd_logic} 85n {vdd_logic} 85.1n 0)

* TRIM LOGIC
* As in the trim bench: the SAR in d_cosim, its outputs reaching aquel through the kit cells
* that the flow places on them, and its 650 ps the clock tree and register at the slow corner.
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

.control
save outp outn code0 code1 code2 code3 code4 done busy
tran 10p 156n 0 50p
write load_tran.raw
.endc
.end
