AQUEL model: output stage transfer, DAC current and output pole, through the core's ports

* SUPPLIES AND BIAS
* The core, its drive and the sense divider are fed and returned separately, so that the
* core's own vcc current is I(vcore) and the divider's current is I(vdivret).
vcc vcc 0 {vdd}
vcore vcc_core 0 {vdd}
vdd vdd 0 {vdd_logic}
vbias vcc_bias 0 {vdd}
iib vcc_bias ibias dc 200u
dib ibias vcc_bias dcompliance
.model dcompliance d(is=1e-14 n=1)

* PREAMPLIFIER OUTPUT
* The pre-amplifier's own loads, with its collector currents steered by v(x): +1 puts
* the whole current into pn, so pp - pn is at its most positive.
xrlp vcc pp 0 rppd w=9e-6 l=2.1e-6
xrln vcc pn 0 rppd w=9e-6 l=2.1e-6
vx x 0 dc 0 ac 1
bpp pp 0 i = {preamp_current_a} / 2 * (1 - v(x))
bpn pn 0 i = {preamp_current_a} / 2 * (1 + v(x))
cwpp pp 0 8f
cwpn pn 0 8f

* CODE
vcode code 0 dc 16
bcode4 code4 0 v = {vdd_logic} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
bcode3 code3 0 v = {vdd_logic} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
bcode2 code2 0 v = {vdd_logic} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
bcode1 code1 0 v = {vdd_logic} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
bcode0 code0 0 v = {vdd_logic} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))

xcore pp pn outp outn ibias code4 code3 code2 code1 code0 vcc_core vdd 0 driver_core

* OUTPUT LOAD
* The sense divider in run mode (busy low) and the segment.
vbusy busy 0 dc 0
vref vref_src 0 dc 0.755
rvref vref_src vref 10
vdivret div_vss 0 0
xsense outp outn vref busy sp sn vdd div_vss sense_divider
cwoutp outp 0 15f
cwoutn outn 0 15f
rsegp outp segp 20
csegp segp 0 50f
rsegn outn segn 20
csegn segn 0 50f

* OUTPUT RESISTANCE PROBE
* Pushes a test current into outp and takes it from outn; zero except in that step.
iprobe outn outp dc 0

.control
set num_threads=1
save pp pn outp outn segp segn i(vcore) i(vdivret) i(vbias) x code

* STEERING
foreach level 0 16 31
  alter vcode dc = $level
  dc vx -1 1 0.05
  write core_steer_{$level}.raw
end

* DAC CURRENT
* Full drive, at the codes and ibias steps that give the floor and unit currents.
* The loop ends at the nominal 200 uA.
alter vx dc = 1
foreach level 0 16 31
  alter vcode dc = $level
  foreach bias 190u 210u 200u
    alter iib dc = $bias
    op
    write core_dac_{$level}_{$bias}.raw
  end
end

* OUTPUT RESISTANCE
alter vcode dc = 16
foreach probe 0 100u
  alter iprobe dc = $probe
  op
  write core_res_{$probe}.raw
end
alter iprobe dc = 0

* OUTPUT POLE
alter vx dc = 0
alter vcode dc = 16
ac dec 40 100meg 200g
write core_ac.raw
.endc
.end
