* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
iib vcc ibias 200u
* The bias source is a current mirror from vcc, so its pin never rises above vcc.
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)

* TRIM REFERENCE
.param vref_v = 0.755
vref vref_src 0 dc {vref_v}
rvref vref_src vref 10
