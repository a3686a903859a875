DAC base helper loop: output response to a small ibias step, and the transimpedance from ibias
.include benches/lib/harness.inc
.include benches/lib/codes.inc

* SUPPLIES AND BIAS
* ibias steps up by 5% (10 uA) with a 100 ps edge at 20 ns. A small step keeps the
* loop linear, so overshoot and settling to 2% show its damping. The DAC sits inside
* the core, so the step is seen as the output swing at full input imbalance. The output
* node is three decades faster than the loop and does not shape the step.
vcc vcc 0 {vdd}
vdd vdd 0 {vdd_logic}
iib vcc ibias dc 200u pwl(0 200u 20n 200u 20.1n 210u) ac 1
dib ibias vcc dcompliance
.model dcompliance d(is=1e-14 n=1)
vref vref_src 0 dc 0.755
rvref vref_src vref 10

* FULL IMBALANCE
vstimp stimp mid dc 0.3
vstimn stimn mid dc -0.3

.control
save outp outn
set worst_over = -100
set worst_settle = 0
set worst_peak = -100

* CODES 0 AND 31
* The helper's load grows with code, so both ends of the range are run.
foreach code 0 31
  alter vcode dc = $code

  * SMALL STEP
  tran 10p 50n
  let vod = v(outp) - v(outn)
  meas tran base_v avg vod from=10n to=20n
  meas tran final_v avg vod from=40n to=50n
  meas tran peak_v max vod from=20n to=50n
  let step_v = final_v - base_v
  let over_pct = 100 * (peak_v - final_v) / step_v
  let error_v = abs(vod - final_v)
  let band_v = 0.02 * step_v
  meas tran settled_s when error_v=band_v fall=last from=20n to=50n
  let settle_ns = 1e9 * (settled_s - 20.1n)

  * The flag starts set, so a measure that failed above leaves it set and stops the run.
  let bad = 1
  let bad = (step_v le 0.01) + (over_pct lt -5) + (settle_ns le 0) + (base_v lt 0.4)
  if bad gt 0
    echo "ERROR: dac_helper_loop could not measure the step response at code $code"
    quit 1
  end
  echo "vod_v_code$code = $&base_v"
  echo "overshoot_pct_code$code = $&over_pct"
  echo "settle_ns_code$code = $&settle_ns"
  let worst = over_pct gt $worst_over ? over_pct : $worst_over
  set worst_over = "$&worst"
  let worst = settle_ns gt $worst_settle ? settle_ns : $worst_settle
  set worst_settle = "$&worst"

  * TRANSIMPEDANCE
  * The ac current enters at the ibias pin. Peaking of the output response above
  * its low-frequency value marks a poorly damped loop.
  ac dec 40 1e5 1e10
  let zout_db = db(v(outp) - v(outn))
  meas ac zlow_db find zout_db at=1e5
  meas ac zmax_db max zout_db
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
