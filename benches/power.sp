AQUEL power: supply ramps in four bias orders, then supply current at code 16
.include benches/lib/harness.inc
.include benches/lib/codes.inc

.param ramp = 100n
.param hold = 200n
.param bias_on = 1 bias_delay = 0 bias_early_off = 0

* SUPPLIES AND BIAS
* Both supplies ramp together. ibias follows the order under test: with them,
* absent, late by a whole ramp, or removed a whole ramp before them.
vcc vcc 0 pwl(0 0 {ramp} {vdd} {ramp + hold} {vdd} {2 * ramp + hold} 0)
vdd vdd 0 pwl(0 0 {ramp} {vdd_logic} {ramp + hold} {vdd_logic} {2 * ramp + hold} 0)
iib vcc ibias pwl(0 0 {bias_delay + 1n} 0 {ramp + bias_delay} {200u * bias_on}
+ {ramp + hold - bias_early_off} {200u * bias_on} {2 * ramp + hold - bias_early_off} 0)
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)
vref vref_src 0 pwl(0 0 {ramp} 0.755 {ramp + hold} 0.755 {2 * ramp + hold} 0)
rvref vref_src vref 10

vstimp stimp mid dc 0
vstimn stimn mid dc 0

.control
* ORDER 1: ibias with the supplies; the supply current is averaged here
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
write power_1.raw

* ORDER 2: ibias absent
alterparam bias_on = 0
reset
tran 50p 400n 0 0.5n
write power_2.raw

* ORDER 3: ibias late by a ramp
alterparam bias_on = 1
alterparam bias_delay = 100n
reset
tran 50p 400n 0 0.5n
write power_3.raw

* ORDER 4: ibias removed a ramp before the supplies
alterparam bias_delay = 0
alterparam bias_early_off = 100n
reset
tran 50p 400n 0 0.5n
write power_4.raw
.endc
.end
