DAC base helper loop: bias line response to a small ibias step and its transimpedance

* SUPPLIES AND BIAS
* ibias steps up by 5% (10 uA) with a 100 ps edge at 20 ns. A small step keeps
* the loop linear, so overshoot and settling to 2% show its damping.
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
iib vcc ibias dc 200u pwl(0 200u 20n 200u 20.1n 210u) ac 1
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)

* TAIL AT THE PLANNED 0.6 V
vtail tail 0 0.6

* CODE
vc4 code4 0 dc 0
vc3 code3 0 dc 0
vc2 code2 0 dc 0
vc1 code1 0 dc 0
vc0 code0 0 dc 0

xdac tail code4 code3 code2 code1 code0 ibias vdd 0 tail_dac
cwtail tail 0 25f

.csparam vlogic = {vdd_logic}

.control
set num_threads=1
save v(xdac.bias)
set worst_over = -100
set worst_settle = 0
set worst_peak = -100

* CODES 0 AND 31
* The helper's load grows with code, so both ends of the range are run.
foreach code 0 31
  let level = $code / 31 * vlogic
  alter vc4 dc = $&level
  alter vc3 dc = $&level
  alter vc2 dc = $&level
  alter vc1 dc = $&level
  alter vc0 dc = $&level

  * SMALL STEP
  tran 10p 100n
  meas tran base_v avg v(xdac.bias) from=10n to=20n
  meas tran final_v avg v(xdac.bias) from=90n to=100n
  meas tran peak_v max v(xdac.bias) from=20n to=100n
  let step_v = final_v - base_v
  let over_pct = 100 * (peak_v - final_v) / step_v
  let error_v = abs(v(xdac.bias) - final_v)
  let band_v = 0.02 * step_v
  meas tran settled_s when error_v=band_v fall=last from=20n to=100n
  let settle_ns = 1e9 * (settled_s - 20.1n)

  * The flag starts set, so a measure that failed above leaves it set and stops the run.
  let bad = 1
  let bad = (step_v le 0) + (over_pct lt -5) + (settle_ns le 0) + (base_v lt 0.6) + (base_v gt 1)
  if bad gt 0
    echo "ERROR: dac_helper_loop could not measure the step response at code $code"
    quit 1
  end
  echo "bias_v_code$code = $&base_v"
  echo "overshoot_pct_code$code = $&over_pct"
  echo "settle_ns_code$code = $&settle_ns"
  let worst = over_pct gt $worst_over ? over_pct : $worst_over
  set worst_over = "$&worst"
  let worst = settle_ns gt $worst_settle ? settle_ns : $worst_settle
  set worst_settle = "$&worst"

  * TRANSIMPEDANCE
  * The ac current enters at the ibias pin. Peaking of the bias line response
  * above its low-frequency value marks a poorly damped loop.
  ac dec 40 1e5 1e10
  let zbias_db = db(v(xdac.bias))
  meas ac zlow_db find zbias_db at=1e5
  meas ac zmax_db max zbias_db
  let peak_db = zmax_db - zlow_db

  let bad = 1
  let bad = (peak_db lt 0) + (zlow_db lt 0)
  if bad gt 0
    echo "ERROR: dac_helper_loop could not measure the transimpedance at code $code"
    quit 1
  end
  echo "peaking_db_code$code = $&peak_db"
  let worst = peak_db gt $worst_peak ? peak_db : $worst_peak
  set worst_peak = "$&worst"
  destroy all
end

echo "helper_overshoot_pct = $worst_over"
echo "helper_settle_ns = $worst_settle"
echo "helper_peaking_db = $worst_peak"
.endc
.end
