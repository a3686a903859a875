level shifter step response into the output pair, from the pins of the whole driver
.include benches/lib/harness.inc
.include benches/lib/supplies.inc
.include benches/lib/codes.inc

* SOURCE
* The open-circuit source swings +-600 mV differential (+-300 mV at the pins),
* then +-60 mV for the small step. Edges are 15 ps, 0 to 100%.
vstimp stimp mid dc 0 pwl(0 -0.3 0.5n -0.3 0.515n 0.3 1.5n 0.3 1.515n -0.3 2.5n -0.3 2.515n -0.03
+ 3.5n -0.03 3.515n 0.03 4.5n 0.03) ac 0.5
vstimn stimn mid dc 0 pwl(0 0.3 0.5n 0.3 0.515n -0.3 1.5n -0.3 1.515n 0.3 2.5n 0.3 2.515n 0.03
+ 3.5n 0.03 3.515n -0.03 4.5n -0.03) ac 0.5 180

* TEST CURRENT
* A differential current into the output pair's bases gives the impedance of that node.
itestp 0 xdut.xcore.bp dc 0 ac 0
itestn 0 xdut.xcore.bn dc 0 ac 0

.control
save xdut.xcore.bp xdut.xcore.bn xdut.pp xdut.pn inp inn stimp stimn vcc
tran 1p 4.5n

let vod = v(xdut.xcore.bp) - v(xdut.xcore.bn)

* STATIC LEVELS
meas tran high_v avg v(xdut.xcore.bn) from=0.2n to=0.45n
meas tran low_v avg v(xdut.xcore.bp) from=0.2n to=0.45n
let pin_cm = (v(inp) + v(inn)) / 2
let load_drop = 2 * v(vcc) - v(xdut.pp) - v(xdut.pn)
meas tran pin_cm_v avg pin_cm from=0.2n to=0.45n
meas tran preamp_swing_v avg load_drop from=0.2n to=0.45n
let ls_high_v = high_v
let ls_low_v = low_v
let ls_pin_cm_v = pin_cm_v
let ls_preamp_swing_v = preamp_swing_v

* LARGE STEPS
meas tran rise_initial avg vod from=0.15n to=0.45n
meas tran rise_final avg vod from=0.8n to=1.1n
meas tran rise_peak max vod from=0.5n to=0.7n
meas tran fall_final avg vod from=1.8n to=2.1n
meas tran fall_trough min vod from=1.5n to=1.7n
let rise_swing = rise_final - rise_initial
let fall_swing = rise_final - fall_final
let rise_10 = rise_initial + 0.1 * rise_swing
let rise_90 = rise_initial + 0.9 * rise_swing
meas tran t10 when vod=rise_10 rise=1 from=0.5n to=1.1n
meas tran t90 when vod=rise_90 rise=1 from=0.5n to=1.1n
let fall_10 = rise_final - 0.1 * fall_swing
let fall_90 = rise_final - 0.9 * fall_swing
meas tran f10 when vod=fall_10 fall=1 from=1.5n to=2.1n
meas tran f90 when vod=fall_90 fall=1 from=1.5n to=2.1n
let rise_over = 100 * (rise_peak - rise_final) / rise_swing
let fall_over = 100 * (fall_final - fall_trough) / fall_swing
let ls_overshoot_pct = rise_over gt fall_over ? rise_over : fall_over
let ls_rise_ps = 1e12 * (t90 - t10)
let ls_fall_ps = 1e12 * (f90 - f10)

* SMALL STEP
meas tran small_initial avg vod from=3.15n to=3.45n
meas tran small_final avg vod from=3.8n to=4.1n
meas tran small_peak max vod from=3.5n to=3.7n
let small_swing = small_final - small_initial
let small_10 = small_initial + 0.1 * small_swing
let small_90 = small_initial + 0.9 * small_swing
meas tran s10 when vod=small_10 rise=1 from=3.5n to=4.1n
meas tran s90 when vod=small_90 rise=1 from=3.5n to=4.1n
let ls_small_overshoot_pct = 100 * (small_peak - small_final) / small_swing
let ls_small_rise_ps = 1e12 * (s90 - s10)

* FOLLOWER STRESS
let vce_high = v(vcc) - v(xdut.xcore.bp)
let vce_low = v(vcc) - v(xdut.xcore.bn)
let ls_vce_peak_v = vecmax(vce_high) gt vecmax(vce_low) ? vecmax(vce_high) : vecmax(vce_low)
let ls_swing_v = rise_swing

* CHECKS
* Each flag starts set, so a measure that failed above leaves it set and stops the run.
let bad = 1
let bad = (rise_swing lt 0.2) + (fall_swing lt 0.2) + (small_swing lt 0.02) + (ls_rise_ps le 0) + (ls_fall_ps le 0) + (ls_small_rise_ps le 0) + (ls_overshoot_pct lt -20) + (ls_small_overshoot_pct lt -20) + (ls_vce_peak_v le 0) + (ls_high_v le ls_low_v) + (ls_pin_cm_v le 1) + (ls_preamp_swing_v le 0.1)
if bad gt 0
  echo "ERROR: level_shift_step could not measure the step response"
  quit 1
end
echo "ls_overshoot_pct = $&ls_overshoot_pct"
echo "ls_rise_ps = $&ls_rise_ps"
echo "ls_fall_ps = $&ls_fall_ps"
echo "ls_small_overshoot_pct = $&ls_small_overshoot_pct"
echo "ls_small_rise_ps = $&ls_small_rise_ps"
echo "ls_high_v = $&ls_high_v"
echo "ls_low_v = $&ls_low_v"
echo "ls_pin_cm_v = $&ls_pin_cm_v"
echo "ls_preamp_swing_v = $&ls_preamp_swing_v"
echo "ls_swing_v = $&ls_swing_v"
echo "ls_vce_peak_v = $&ls_vce_peak_v"

* BANDWIDTH
ac dec 40 1e8 200e9
let gain_db = db((v(xdut.xcore.bp) - v(xdut.xcore.bn)) / (v(stimp) - v(stimn)))
meas ac gain_low find gain_db at=1e8
meas ac gain_max max gain_db
let gain_cut = gain_low - 3
meas ac bw when gain_db=gain_cut fall=1
let ls_bw_ghz = bw / 1e9
let ls_peak_db = gain_max - gain_low

let bad = 1
let bad = (ls_bw_ghz le 1) + (ls_peak_db lt 0)
if bad gt 0
  echo "ERROR: level_shift_step could not measure the bandwidth"
  quit 1
end
echo "ls_bw_ghz = $&ls_bw_ghz"
echo "ls_peak_db = $&ls_peak_db"

* NODE IMPEDANCE
* The follower output is inductive and the pair input capacitive, so the impedance
* of the base node peaks at their resonance. The peak over the low-frequency value,
* and the frequency of the peak, show how well the follower is damped.
alter vstimp ac=0
alter vstimn ac=0
alter itestp ac=0.5
alter itestn ac=-0.5
ac dec 40 1e8 400e9
let znode = mag(v(xdut.xcore.bp) - v(xdut.xcore.bn))
meas ac zlow find znode at=1e8
meas ac zmax max znode
* The peak itself is no crossing, so its frequency is taken where the rising edge
* reaches 0.999 of it.
let zedge = 0.999 * zmax
meas ac fpeak when znode=zedge rise=last
let ls_zlow_ohm = zlow
let ls_zpeak_db = db(zmax / zlow)
let ls_fpeak_ghz = fpeak / 1e9

let bad = 1
let bad = (ls_zlow_ohm le 0) + (ls_fpeak_ghz le 0)
if bad gt 0
  echo "ERROR: level_shift_step could not measure the node impedance"
  quit 1
end
echo "ls_zlow_ohm = $&ls_zlow_ohm"
echo "ls_zpeak_db = $&ls_zpeak_db"
echo "ls_fpeak_ghz = $&ls_fpeak_ghz"
.endc

.end
