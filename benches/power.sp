AQUEL power: supply ramps in six orders, start-up check, then supply power at code 16
.include benches/lib/harness.inc
.include benches/lib/codes.inc

.param ramp = 100n
.param hold = 200n
.param bias_on = 1 bias_delay = 0 bias_early_off = 0 vcc_delay = 0 vdd_delay = 0

* SUPPLIES AND BIAS
* The supplies ramp up, hold and ramp down. ibias comes with them, never, a whole ramp
* late, or leaves a whole ramp early, and either supply may come a whole ramp late.
* The dc values are the operating point that start-up is compared against.
vcc vcc 0 dc {vdd} pwl(0 0 {vcc_delay + 1n} 0 {ramp + vcc_delay} {vdd} {ramp + hold} {vdd} {2 * ramp + hold} 0)
vdd vdd 0 dc {vdd_logic} pwl(0 0 {vdd_delay + 1n} 0 {ramp + vdd_delay} {vdd_logic} {ramp + hold} {vdd_logic}
+ {2 * ramp + hold} 0)
iib vcc ibias dc 200u pwl(0 0 {bias_delay + 1n} 0 {ramp + bias_delay} {200u * bias_on}
+ {ramp + hold - bias_early_off} {200u * bias_on} {2 * ramp + hold - bias_early_off} 0)
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)
vref vref_src 0 dc 0.755 pwl(0 0 {ramp} 0.755 {ramp + hold} 0.755 {2 * ramp + hold} 0)
rvref vref_src vref 10

vstimp stimp mid dc 0
vstimn stimn mid dc 0

.control
* SAVED VECTORS
* Only what the post script and the measures read, found from the netlist as simulated.
* reset drops the save list, so it is given again after each one.
shell python3 $ROOT/benches/post/saves.py run.sp saves.cir --no-dac vcc vdd vcc#branch vdd#branch
source saves.cir
remcirc
save $bench_saves

* DC OPERATING POINT
op
let icc_op = -vcc#branch
set icc_op = "$&icc_op"
destroy all

* ORDER 1: ibias with the supplies
* Supply power is averaged here, once everything has settled.
tran 50p 400n 0 0.5n
let pcc = -v(vcc) * i(vcc)
let pdd = -v(vdd) * i(vdd)
meas tran pcc_avg avg pcc from = 250n to = 290n
meas tran pdd_avg avg pdd from = 250n to = 290n
let vcc_mw = 1000 * pcc_avg
let vdd_mw = 1000 * pdd_avg
let total_mw = vcc_mw + vdd_mw
echo "vcc_mw = $&vcc_mw"
echo "vdd_mw = $&vdd_mw"
echo "total_mw = $&total_mw"
meas tran icc_settled avg i(vcc) from = 250n to = 290n
let error_pct = 100 * abs(-icc_settled - $icc_op) / $icc_op
echo "startup_error_pct_order1 = $&error_pct"
set worst_startup = "$&error_pct"
write power_1.raw

* ORDER 2: ibias absent
alterparam bias_on = 0
reset
save $bench_saves
tran 50p 400n 0 0.5n
write power_2.raw

* ORDER 3: ibias late by a ramp
alterparam bias_on = 1
alterparam bias_delay = 100n
reset
save $bench_saves
tran 50p 400n 0 0.5n
meas tran icc_settled avg i(vcc) from = 250n to = 290n
let error_pct = 100 * abs(-icc_settled - $icc_op) / $icc_op
echo "startup_error_pct_order3 = $&error_pct"
let worst = error_pct gt $worst_startup ? error_pct : $worst_startup
set worst_startup = "$&worst"
write power_3.raw

* ORDER 4: ibias removed a ramp before the supplies
alterparam bias_delay = 0
alterparam bias_early_off = 100n
reset
save $bench_saves
tran 50p 400n 0 0.5n
write power_4.raw

* ORDER 5: vdd late by a ramp
alterparam bias_early_off = 0
alterparam vdd_delay = 100n
reset
save $bench_saves
tran 50p 400n 0 0.5n
meas tran icc_settled avg i(vcc) from = 250n to = 290n
let error_pct = 100 * abs(-icc_settled - $icc_op) / $icc_op
echo "startup_error_pct_order5 = $&error_pct"
let worst = error_pct gt $worst_startup ? error_pct : $worst_startup
set worst_startup = "$&worst"
write power_5.raw

* ORDER 6: vcc late by a ramp
alterparam vdd_delay = 0
alterparam vcc_delay = 100n
reset
save $bench_saves
tran 50p 400n 0 0.5n
meas tran icc_settled avg i(vcc) from = 250n to = 290n
let error_pct = 100 * abs(-icc_settled - $icc_op) / $icc_op
echo "startup_error_pct_order6 = $&error_pct"
let worst = error_pct gt $worst_startup ? error_pct : $worst_startup
set worst_startup = "$&worst"
write power_6.raw

echo "startup_error_pct = $worst_startup"
.endc
.end
