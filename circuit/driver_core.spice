.include level_shift.spice
.include output_stage.spice
.include cascode_bias.spice
.include tail_dac.spice

.subckt driver_core pp pn outp outn ibias code4 code3 code2 code1 code0 vcc vdd vss
xshift pp pn bp bn vcc vss level_shift
xout bp bn tail outp outn vcasc vcc vss output_stage
xcasc vcasc vcc vss cascode_bias
xdac tail code4 code3 code2 code1 code0 ibias vdd vss tail_dac
.ends driver_core
