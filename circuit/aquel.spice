.subckt aquel inp inn outp outn ibias vref clk comp busy code4 code3 code2 code1 code0 vcc vdd vss

* SIGNAL PATH
xterm inp inn vcm_in vcc vss input_term
xpre inp inn pp pn vcc vss preamp
xshift pp pn bp bn vcc vss level_shift
xout bp bn tail outp outn vcasc vcc vss output_stage
xcasc vcasc vcc vss cascode_bias
xdac tail code4 code3 code2 code1 code0 ibias vdd vss tail_dac

* TRIM LOOP
xsense outp outn vref busy sp sn vdd vss sense_divider
xcomp sp sn clk comp vdd vss comparator

* WIRE LOADS
* Estimated from the floorplan: short wide straps inside the core, longer runs
* to the pads and to the trim loop. They are replaced by extraction once drawn.
cwinp inp vss 15f
cwinn inn vss 15f
cwpp pp vss 8f
cwpn pn vss 8f
cwbp bp vss 12f
cwbn bn vss 12f
cwtail tail vss 25f
cwcasc vcasc vss 10f
cwoutp outp vss 15f
cwoutn outn vss 15f
cwsp sp vss 4f
cwsn sn vss 4f
cwcomp comp vss 5f
cwcode4 code4 vss 5f
cwcode3 code3 vss 5f
cwcode2 code2 vss 5f
cwcode1 code1 vss 5f
cwcode0 code0 vss 5f
.ends aquel
