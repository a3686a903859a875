.subckt aquel inp inn outp outn ibias vref clk comp busy code4 code3 code2 code1 code0 vcc vdd vss

* SIGNAL PATH
xterm inp inn vcm_in vcc vss input_term
xpre inp inn pp pn vcc vss preamp
xcore pp pn outp outn ibias code4 code3 code2 code1 code0 vcc vdd vss driver_core

* TRIM LOOP
xsense outp outn vref busy sp sn vdd vss sense_divider
xcomp sp sn clk comp vcc vdd vss comparator

* WIRE LOADS
* Estimated from the floorplan for the runs to the pads and to the trim loop. Nets
* inside the drawn core carry their extracted capacitance instead.
cwinp inp vss 15f
cwinn inn vss 15f
cwpp pp vss 8f
cwpn pn vss 8f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwsp sp vss 4f
cwsn sn vss 4f
cwcomp comp vss 5f
cwbusy busy vss 5f
cwcode4 code4 vss 5f
cwcode3 code3 vss 5f
cwcode2 code2 vss 5f
cwcode1 code1 vss 5f
cwcode0 code0 vss 5f
.ends aquel
