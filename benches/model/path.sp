AQUEL model: whole-path swing at every code, from the pins, for the comparison alone
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

vstimp stimp mid dc 0
vstimn stimn mid dc 0

.control
save outp outn inp inn code
.endc
.include benches/lib/swing_codes.ctl
.end
