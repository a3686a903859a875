level shifter step response into the output pair input

vcc vcc 0 {vdd}
vls vcc vcc_ls 0

* SOURCE
* The open-circuit source swings +-600 mV differential (+-300 mV at the pins),
* then +-60 mV for the small step. Edges are 15 ps, 0 to 100%.
vstp stp mid dc 0 pwl(0 -0.3 0.5n -0.3 0.515n 0.3 1.5n 0.3 1.515n -0.3 2.5n -0.3 2.515n -0.03 3.5n -0.03 3.515n 0.03 4.5n 0.03) ac 0.5
vstn mid stn dc 0 pwl(0 -0.3 0.5n -0.3 0.515n 0.3 1.5n 0.3 1.515n -0.3 2.5n -0.3 2.515n -0.03 3.5n -0.03 3.515n 0.03 4.5n 0.03) ac 0.5
rsrcp stp inp 50
rsrcn stn inn 50
rmid mid 0 1meg

* DEVICES UNDER TEST
xterm inp inn vcm_in vcc 0 input_term
xpre inp inn pp pn vcc 0 preamp
xshift pp pn bp bn vcc_ls 0 level_shift

* WIRE LOADS
cwinp inp 0 15f
cwinn inn 0 15f
cwpp pp 0 8f
cwpn pn 0 8f
cwbp bpl 0 12f
cwbn bnl 0 12f

* LOAD CURRENT SENSE AND TEST CURRENT
vsbp bp bpl 0
vsbn bn bnl 0
itestp 0 bp dc 0 ac 0
itestn 0 bn dc 0 ac 0

* OUTPUT STAGE
* The DAC is replaced by a 45 ohm resistor (about 14 mA at tt) to keep the run short.
xout bpl bnl tail outp outn vcasc vcc 0 output_stage
xcasc vcasc vcc 0 cascode_bias
xrtail tail 0 0 rppd w=20e-6 l=3.2e-6
cwtail tail 0 25f
cwcasc vcasc 0 10f
cwoutp outp 0 15f
cwoutn outn 0 15f

* SEGMENT LOAD
rsegp outp segp 20
csegp segp 0 50f
rsegn outn segn 20
csegn segn 0 50f

.control
set num_threads=1
save v(bp) v(bn) v(bpl) v(pp) v(pn) v(inp) v(inn) v(stp) v(stn) v(tail) v(vcc) i(vls) i(vsbp)
tran 0.5p 4.5n

let vod = v(bp) - v(bn)

* STATIC LEVELS
meas tran follower_current avg i(vls) from=0.2n to=0.45n
meas tran tail_v avg v(tail) from=0.2n to=0.45n
meas tran high_v avg v(bn) from=0.2n to=0.45n
meas tran low_v avg v(bp) from=0.2n to=0.45n
let pin_cm = (v(inp) + v(inn)) / 2
let load_drop = 2 * v(vcc) - v(pp) - v(pn)
meas tran pin_cm_v avg pin_cm from=0.2n to=0.45n
meas tran preamp_swing_v avg load_drop from=0.2n to=0.45n
let ls_bias_ma = 1000 * follower_current / 2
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
let vce_high = v(vcc) - v(bp)
let vce_low = v(vcc) - v(bn)
let ls_vce_peak_v = vecmax(vce_high) gt vecmax(vce_low) ? vecmax(vce_high) : vecmax(vce_low)
let ls_swing_v = rise_swing

* CHECKS
* Each flag starts set, so a measure that failed above leaves it set and stops the run.
let bad = 1
let bad = (rise_swing lt 0.2) + (fall_swing lt 0.2) + (small_swing lt 0.02) + (ls_rise_ps le 0) + (ls_fall_ps le 0) + (ls_small_rise_ps le 0) + (ls_overshoot_pct lt -20) + (ls_small_overshoot_pct lt -20) + (ls_bias_ma lt 1) + (ls_bias_ma gt 20) + (ls_vce_peak_v le 0) + (ls_high_v le ls_low_v) + (ls_pin_cm_v le 1) + (ls_preamp_swing_v le 0.1)
if bad gt 0
  echo "ERROR: level_shift_step could not measure the step response"
  quit 1
end
echo "ls_overshoot_pct = $&ls_overshoot_pct"
echo "ls_rise_ps = $&ls_rise_ps"
echo "ls_fall_ps = $&ls_fall_ps"
echo "ls_small_overshoot_pct = $&ls_small_overshoot_pct"
echo "ls_small_rise_ps = $&ls_small_rise_ps"
echo "ls_bias_ma = $&ls_bias_ma"
echo "ls_high_v = $&ls_high_v"
echo "ls_low_v = $&ls_low_v"
echo "ls_pin_cm_v = $&ls_pin_cm_v"
echo "ls_preamp_swing_v = $&ls_preamp_swing_v"
echo "ls_swing_v = $&ls_swing_v"
echo "ls_vce_peak_v = $&ls_vce_peak_v"

* BANDWIDTH
ac dec 40 1e8 200e9
let gain_db = db(v(bp,bn) / v(stp,stn))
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

* FOLLOWER AND LOAD IMPEDANCE
* A differential test current into bp and bn splits between the followers and
* the load, and the sense sources give the load share. The follower output is
* taken as an inductance and the load as a capacitance at 50 GHz, and the
* series resistance of both at their resonance sets the damping. The emitter
* capacitors of the output pair make its input resistance negative over part
* of the band, so the lowest series resistance is printed too.
alter vstp ac=0
alter vstn ac=0
alter itestp ac=1
alter itestn ac=-1
ac dec 40 1e9 400e9
let zout = v(bp) / (1 - i(vsbp))
let zload = v(bpl) / i(vsbp)
let rsum = real(zout + zload)
let lout = imag(zout) / (2 * pi * frequency)
let cload = -1 / (imag(zload) * 2 * pi * frequency)
let rout = real(zout)
meas ac zout_low find rout at=1e9
meas ac lout_ph find lout at=50e9
meas ac cload_ff find cload at=50e9
let ls_zout_ohm = zout_low
let ls_lout_ph = 1e12 * lout_ph
let ls_cload_ff = 1e15 * cload_ff
let f0 = 1 / (2 * pi * sqrt(lout_ph * cload_ff))
meas ac rdamp find rsum at=f0
let ls_f0_ghz = f0 / 1e9
let ls_rdamp_ohm = rdamp
let ls_zeta = rdamp / (2 * sqrt(lout_ph / cload_ff))
let ls_rsum_min_ohm = vecmin(rsum)

let bad = 1
let bad = (ls_zout_ohm le 0) + (ls_lout_ph le 0) + (ls_cload_ff le 0) + (ls_f0_ghz le 0) + (ls_zeta le 0)
if bad gt 0
  echo "ERROR: level_shift_step could not measure the follower impedance"
  quit 1
end
echo "ls_zout_ohm = $&ls_zout_ohm"
echo "ls_lout_ph = $&ls_lout_ph"
echo "ls_cload_ff = $&ls_cload_ff"
echo "ls_f0_ghz = $&ls_f0_ghz"
echo "ls_rdamp_ohm = $&ls_rdamp_ohm"
echo "ls_zeta = $&ls_zeta"
echo "ls_rsum_min_ohm = $&ls_rsum_min_ohm"
.endc

.end
