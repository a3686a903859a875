AQUEL resistors: every resistor's current up to code 31, at both input polarities and at zero input
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

vstimp stimp mid dc 0
vstimn stimn mid dc 0

.control
* Each case sweeps from code 16 up to 31, because a cold start at code 31 did not
* converge at slow_hot and the sweep carries each solution on to the next code.
alter vinp dc = 0.3
alter vinn dc = -0.3
dc vcode 16 31 1
write resistors_plus.raw

alter vinp dc = -0.3
alter vinn dc = 0.3
dc vcode 16 31 1
write resistors_minus.raw

alter vinp dc = 0
alter vinn dc = 0
dc vcode 16 31 1
write resistors_zero.raw
.endc
.end
