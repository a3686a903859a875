AQUEL model: whole-path swing at every code, from the pins, for the comparison alone
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

vstimp stimp mid dc 0
vstimn stimn mid dc 0

.control
save outp outn inp inn code

* SWING PER CODE
* +-300 mV on the pins, the sense divider in run mode. The second polarity runs from
* code 31 down, as the dac bench does.
alter vinp dc = 0.3
alter vinn dc = -0.3
dc vcode 0 31 1
write path_plus.raw
alter vinp dc = -0.3
alter vinn dc = 0.3
dc vcode 31 0 -1
write path_minus.raw
.endc
.end
