AQUEL model: pre-amplifier transfer and pole, from 50 ohm sources into the core's followers

* SUPPLIES AND BIAS
* The pre-amplifier has a supply of its own, so that I(vpre) is its current.
vcc vcc 0 {vdd}
vpre vcc_pre 0 {vdd}
vdd vdd 0 {vdd_logic}
iib vcc ibias 200u
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)

* DATA SOURCE
* Two 50 ohm halves in antiphase, floating in common mode through 1 Mohm, so the
* termination sets the pin common mode. The pin difference equals vdrv.
vdrv srcp mid dc 0 ac 1
einn srcn mid srcp mid -1
rsrcp srcp inp 50
rsrcn srcn inn 50
rmid mid 0 1meg
cwinp inp 0 15f
cwinn inn 0 15f

xterm inp inn vcm_in vcc 0 input_term
xpre inp inn pp pn vcc_pre 0 preamp
cwpp pp 0 8f
cwpn pn 0 8f

* NEXT STAGE
* The core at code 16, its outputs into the segment.
vc4 code4 0 dc {vdd_logic}
vc3 code3 0 dc 0
vc2 code2 0 dc 0
vc1 code1 0 dc 0
vc0 code0 0 dc 0
xcore pp pn outp outn ibias code4 code3 code2 code1 code0 vcc vdd 0 driver_core
cwoutp outp 0 15f
cwoutn outn 0 15f
rsegp outp segp 20
csegp segp 0 50f
rsegn outn segn 20
csegn segn 0 50f

.control
set num_threads=1
save inp inn pp pn i(vpre)
dc vdrv -0.6 0.6 0.02
write preamp_dc.raw
op
ac dec 40 100meg 200g
write preamp_ac.raw
.endc
.end
