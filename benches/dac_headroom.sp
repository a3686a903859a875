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
rpp pp_src pp 62
rpn pn_src pn 62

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
save xcore.tail xcore.xdac.em_0 xcore.xdac.eh xcore.xdac.eb4_0
+ @q.xcore.xdac.xqm_0.qnpn13g2[ic] @q.xcore.xdac.xqh.qnpn13g2[ic] @q.xcore.xdac.xqb4_0.qnpn13g2[ic]
dc vpp 1.9 2.7 2m

* CURRENT AT 0.3 V AND AT 0.6 V
* Conducting units reach 0.33 V at slow_cold in the transient benches, as bits switch
* and at the crossings, so 0.3 V leaves a margin. 0.6 V is inside the model card's range.
let vce = v(xcore.tail) - v(xcore.xdac.em_0)
let current = @q.xcore.xdac.xqm_0.qnpn13g2[ic]
let i_low = 0
let i_high = 0
meas dc i_low find current when vce = 0.3
meas dc i_high find current when vce = 0.6
let change_xqm_0 = 100 * abs(i_high - i_low) / i_high
echo "unit_current_change_xqm_0_pct = $&change_xqm_0"

let vce = v(xcore.tail) - v(xcore.xdac.eh)
let current = @q.xcore.xdac.xqh.qnpn13g2[ic]
let i_low = 0
let i_high = 0
meas dc i_low find current when vce = 0.3
meas dc i_high find current when vce = 0.6
let change_xqh = 100 * abs(i_high - i_low) / i_high
echo "unit_current_change_xqh_pct = $&change_xqh"

let vce = v(xcore.tail) - v(xcore.xdac.eb4_0)
let current = @q.xcore.xdac.xqb4_0.qnpn13g2[ic]
let i_low = 0
let i_high = 0
meas dc i_low find current when vce = 0.3
meas dc i_high find current when vce = 0.6
let change_xqb4_0 = 100 * abs(i_high - i_low) / i_high
echo "unit_current_change_xqb4_0_pct = $&change_xqb4_0"

let worst = max(change_xqm_0, max(change_xqh, change_xqb4_0))
echo "unit_current_change_pct = $&worst"
.endc
.end
