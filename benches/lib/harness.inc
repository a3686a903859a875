.include circuit/aquel.spice

.control
set num_threads=1
.endc

* DATA SOURCE
* Each half is a 50 ohm source whose common point returns to vss through 1 Mohm,
* so the on-chip termination alone sets the pin common mode.
vinp srcp stimp dc 0
vinn srcn stimn dc 0
rsrcp srcp inp 50
rsrcn srcn inn 50
rmid mid 0 1meg

* SEGMENT LOAD
rsegp outp segp 20
csegp segp 0 50f
rsegn outn segn 20
csegn segn 0 50f

xdut inp inn outp outn ibias vref clk comp busy code4 code3 code2 code1 code0 vcc vdd 0 aquel
