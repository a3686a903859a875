AQUEL dac_headroom: DAC unit current against its V_CE, through the core's ports

* SUPPLIES AND BIAS
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
iib vcc ibias 200u
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)

* FOLLOWER DRIVE
* Full imbalance at the follower inputs through the preamplifier's load resistance.
* Sweeping the high level moves the tail, and with it every DAC unit's V_CE.
vpp pp_src 0 dc 2.4
bpn pn_src 0 v = v(pp_src) - 0.4
rpp pp_src pp 68
rpn pn_src pn 68

* CODE 16
vc4 code4 0 dc {vdd_logic}
vc3 code3 0 dc 0
vc2 code2 0 dc 0
vc1 code1 0 dc 0
vc0 code0 0 dc 0

xcore pp pn outp outn ibias code4 code3 code2 code1 code0 vcc vdd 0 driver_core

* SEGMENT LOAD
rsegp outp segp 20
csegp segp 0 50f
rsegn outn segn 20
csegn segn 0 50f

.control
set num_threads=1

* SAVED VECTORS
* The post script finds the DAC units by their nets, so the same deck reads an extracted core.
shell python3 $ROOT/benches/post/saves.py run.sp saves.cir
source saves.cir
remcirc
save $bench_saves

dc vpp 1.9 2.7 2m
write dac_headroom.raw
.endc
.end
