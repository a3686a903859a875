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

.include benches/lib/trim_logic.inc

.control
save outp outn code0 code1 code2 code3 code4 done busy
tran 10p 156n 0 50p
write load_tran.raw
.endc
.end
